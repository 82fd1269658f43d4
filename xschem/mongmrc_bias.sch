v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -900 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -860 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -820 0 0 {name=p3 lab=ibias}
C {ipin.sym} -400 -780 0 0 {name=p4 lab=pd}
C {opin.sym} -400 -740 0 0 {name=p5 lab=ib1_1}
C {opin.sym} -400 -700 0 0 {name=p6 lab=ib2_1}
C {opin.sym} -400 -660 0 0 {name=p7 lab=ib1_2}
C {opin.sym} -400 -620 0 0 {name=p8 lab=ib2_2}
C {opin.sym} -400 -580 0 0 {name=p9 lab=clamp}
T {REFERENCE AND MIRRORS} -200 -1000 0 0 0.40 0.40 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -700 0 0 {name=MNREFC
W=40
L=1
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -730 0 1 {name=l1 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 -670 0 1 {name=l2 sig_type=std_logic lab=na}
C {lab_pin.sym} -20 -700 0 0 {name=l3 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 -700 0 1 {name=l4 sig_type=std_logic lab=vss}
T {weak inversion, 0.25 uA/sq, holds MNREF at Vds 0.2 V} 90 -720 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -550 0 0 {name=MNREF
W=4
L=4
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -580 0 1 {name=l5 sig_type=std_logic lab=na}
C {lab_pin.sym} 20 -520 0 1 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 -550 0 0 {name=l7 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 -550 0 1 {name=l8 sig_type=std_logic lab=vss}
T {W/L=1 at 10 uA, strong inversion for Vt matching} 90 -570 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -350 0 0 {name=MNSINKC
W=40
L=1
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -380 0 1 {name=l9 sig_type=std_logic lab=pb}
C {lab_pin.sym} 20 -320 0 1 {name=l10 sig_type=std_logic lab=nb}
C {lab_pin.sym} -20 -350 0 0 {name=l11 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 -350 0 1 {name=l12 sig_type=std_logic lab=vss}
T {copy of MNREFC, so MNSINK sees the Vds of MNREF} 90 -370 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=MNSINK
W=4
L=4
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -230 0 1 {name=l13 sig_type=std_logic lab=nb}
C {lab_pin.sym} 20 -170 0 1 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 -200 0 0 {name=l15 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 -200 0 1 {name=l16 sig_type=std_logic lab=vss}
T {copy of MNREF, 10 uA into the PMOS diode} 90 -220 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -50 0 0 {name=MNOFF
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -80 0 1 {name=l17 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 -20 0 1 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 -50 0 0 {name=l19 sig_type=std_logic lab=pd}
C {lab_pin.sym} 20 -50 0 1 {name=l20 sig_type=std_logic lab=vss}
T {ibias to vss in power-down, L=0.5 for leakage} 90 -70 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -900 0 0 {name=MPDIO
W=40
L=2
nf=10
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 520 -870 0 1 {name=l21 sig_type=std_logic lab=pb}
C {lab_pin.sym} 520 -930 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 -900 0 0 {name=l23 sig_type=std_logic lab=pb}
C {lab_pin.sym} 520 -900 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {10 fingers of 4/2, 0.5 uA/sq keeps pb above 0.4 V at ss_cold} 590 -920 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -700 0 0 {name=MP11
W=40
L=2
nf=10
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 520 -670 0 1 {name=l25 sig_type=std_logic lab=ib1_1}
C {lab_pin.sym} 520 -730 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 -700 0 0 {name=l27 sig_type=std_logic lab=pb}
C {lab_pin.sym} 520 -700 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {10 uA, 10 fingers, same finger as MPDIO} 590 -720 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -500 0 0 {name=MP21
W=64
L=2
nf=16
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 520 -470 0 1 {name=l29 sig_type=std_logic lab=ib2_1}
C {lab_pin.sym} 520 -530 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 -500 0 0 {name=l31 sig_type=std_logic lab=pb}
C {lab_pin.sym} 520 -500 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {16 uA, 16 fingers} 590 -520 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -300 0 0 {name=MP12
W=40
L=2
nf=10
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 520 -270 0 1 {name=l33 sig_type=std_logic lab=ib1_2}
C {lab_pin.sym} 520 -330 0 1 {name=l34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 -300 0 0 {name=l35 sig_type=std_logic lab=pb}
C {lab_pin.sym} 520 -300 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {10 uA, 10 fingers} 590 -320 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -100 0 0 {name=MP22
W=60
L=2
nf=15
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 520 -70 0 1 {name=l37 sig_type=std_logic lab=ib2_2}
C {lab_pin.sym} 520 -130 0 1 {name=l38 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 -100 0 0 {name=l39 sig_type=std_logic lab=pb}
C {lab_pin.sym} 520 -100 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {15 uA, 15 fingers; section 2 sinks the larger Miller current} 590 -120 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 100 0 0 {name=MPOFF
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 520 130 0 1 {name=l41 sig_type=std_logic lab=pb}
C {lab_pin.sym} 520 70 0 1 {name=l42 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 100 0 0 {name=l43 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 520 100 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {pb to vdd in power-down, L=0.5 for leakage} 590 80 0 0 0.20 0.20 {}
C {capa.sym} 200 -800 0 0 {name=CW1
m=1
value=20f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 200 -830 0 1 {name=l45 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 200 -770 0 1 {name=l46 sig_type=std_logic lab=vss}
T {wire-load estimate} 240 -810 0 0 0.20 0.20 {}
C {capa.sym} 200 100 0 0 {name=CW2
m=1
value=30f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 200 70 0 1 {name=l47 sig_type=std_logic lab=pb}
C {lab_pin.sym} 200 130 0 1 {name=l48 sig_type=std_logic lab=vss}
T {wire-load estimate} 240 90 0 0 0.20 0.20 {}
T {POWER-DOWN INVERTER} 1000 -1000 0 0 0.40 0.40 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -900 0 0 {name=MPINV
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1120 -870 0 1 {name=l49 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 1120 -930 0 1 {name=l50 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1080 -900 0 0 {name=l51 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1120 -900 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {L=0.5 on every logic device, min length leaks 57 nA at ff_hot} 1190 -920 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -750 0 0 {name=MNINV
W=0.5
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1120 -780 0 1 {name=l53 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 1120 -720 0 1 {name=l54 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1080 -750 0 0 {name=l55 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1120 -750 0 1 {name=l56 sig_type=std_logic lab=vss}
T {half the PMOS width, drives 330 kohm and gates} 1190 -770 0 0 0.20 0.20 {}
T {CLAMP ONE-SHOT} 1000 -600 0 0 0.40 0.40 {}
T {The RC node is held at vss in power-down, so neither state draws static current.} 1000 -570 0 0 0.20 0.20 {}
C {sky130_fd_pr/res_high_po.sym} 1100 -450 0 0 {name=R1
W=0.35
L=89
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1100 -480 0 1 {name=l57 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 1100 -420 0 1 {name=l58 sig_type=std_logic lab=r1}
C {lab_pin.sym} 1080 -450 0 0 {name=l59 sig_type=std_logic lab=vss}
T {4 segments of 0.35 x 89 um, 330 kohm, interval 1.49 us at tt} 1160 -470 0 0 0.20 0.20 {}
C {sky130_fd_pr/res_high_po.sym} 1200 -450 0 0 {name=R2
W=0.35
L=89
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1200 -480 0 1 {name=l60 sig_type=std_logic lab=r1}
C {lab_pin.sym} 1200 -420 0 1 {name=l61 sig_type=std_logic lab=r2}
C {lab_pin.sym} 1180 -450 0 0 {name=l62 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1300 -450 0 0 {name=R3
W=0.35
L=89
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1300 -480 0 1 {name=l63 sig_type=std_logic lab=r2}
C {lab_pin.sym} 1300 -420 0 1 {name=l64 sig_type=std_logic lab=r3}
C {lab_pin.sym} 1280 -450 0 0 {name=l65 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1400 -450 0 0 {name=R4
W=0.35
L=89
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1400 -480 0 1 {name=l66 sig_type=std_logic lab=r3}
C {lab_pin.sym} 1400 -420 0 1 {name=l67 sig_type=std_logic lab=rc}
C {lab_pin.sym} 1380 -450 0 0 {name=l68 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 -250 0 0 {name=CT model=cap_mim_m3_1 W=44 L=44 MF=1 spiceprefix=X}
C {lab_pin.sym} 1100 -280 0 1 {name=l69 sig_type=std_logic lab=rc}
C {lab_pin.sym} 1100 -220 0 1 {name=l70 sig_type=std_logic lab=vss}
T {44 x 44 um, 3.9 pF, bottom plate on vss} 1160 -270 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -50 0 0 {name=MNDIS
W=0.5
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1120 -80 0 1 {name=l71 sig_type=std_logic lab=rc}
C {lab_pin.sym} 1120 -20 0 1 {name=l72 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1080 -50 0 0 {name=l73 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1120 -50 0 1 {name=l74 sig_type=std_logic lab=vss}
T {empties CT within 50 ns of pd rising} 1190 -70 0 0 0.20 0.20 {}
C {capa.sym} 1300 -250 0 0 {name=CW3
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 1300 -280 0 1 {name=l75 sig_type=std_logic lab=rc}
C {lab_pin.sym} 1300 -220 0 1 {name=l76 sig_type=std_logic lab=vss}
T {wire-load estimate} 1340 -260 0 0 0.20 0.20 {}
T {SCHMITT TRIGGER} 1700 -1000 0 0 0.40 0.40 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -900 0 0 {name=MPS1
W=1
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1820 -870 0 1 {name=l77 sig_type=std_logic lab=sp}
C {lab_pin.sym} 1820 -930 0 1 {name=l78 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 -900 0 0 {name=l79 sig_type=std_logic lab=rc}
C {lab_pin.sym} 1820 -900 0 1 {name=l80 sig_type=std_logic lab=vdd}
T {L=1 limits crowbar current on the slow ramp} 1890 -920 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -750 0 0 {name=MPS2
W=1
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1820 -720 0 1 {name=l81 sig_type=std_logic lab=st}
C {lab_pin.sym} 1820 -780 0 1 {name=l82 sig_type=std_logic lab=sp}
C {lab_pin.sym} 1780 -750 0 0 {name=l83 sig_type=std_logic lab=rc}
C {lab_pin.sym} 1820 -750 0 1 {name=l84 sig_type=std_logic lab=vdd}
T {same as MPS1} 1890 -770 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -600 0 0 {name=MNS2
W=0.5
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1820 -630 0 1 {name=l85 sig_type=std_logic lab=st}
C {lab_pin.sym} 1820 -570 0 1 {name=l86 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1780 -600 0 0 {name=l87 sig_type=std_logic lab=rc}
C {lab_pin.sym} 1820 -600 0 1 {name=l88 sig_type=std_logic lab=vss}
T {0.5/1, loads the RC node with under 5 fF} 1890 -620 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -450 0 0 {name=MNS1
W=0.5
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1820 -480 0 1 {name=l89 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1820 -420 0 1 {name=l90 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 -450 0 0 {name=l91 sig_type=std_logic lab=rc}
C {lab_pin.sym} 1820 -450 0 1 {name=l92 sig_type=std_logic lab=vss}
T {same as MNS2} 1890 -470 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -300 0 0 {name=MNS3
W=0.5
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1820 -330 0 1 {name=l93 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 -270 0 1 {name=l94 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1780 -300 0 0 {name=l95 sig_type=std_logic lab=st}
C {lab_pin.sym} 1820 -300 0 1 {name=l96 sig_type=std_logic lab=vss}
T {feedback, rising threshold 0.62 to 0.67 vdd} 1890 -320 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -150 0 0 {name=MPS3
W=1
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1820 -120 0 1 {name=l97 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 -180 0 1 {name=l98 sig_type=std_logic lab=sp}
C {lab_pin.sym} 1780 -150 0 0 {name=l99 sig_type=std_logic lab=st}
C {lab_pin.sym} 1820 -150 0 1 {name=l100 sig_type=std_logic lab=vdd}
T {feedback, sets the falling threshold} 1890 -170 0 0 0.20 0.20 {}
T {CLAMP DRIVER} 2400 -1000 0 0 0.40 0.40 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -900 0 0 {name=MPB1
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2520 -870 0 1 {name=l101 sig_type=std_logic lab=cb}
C {lab_pin.sym} 2520 -930 0 1 {name=l102 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2480 -900 0 0 {name=l103 sig_type=std_logic lab=st}
C {lab_pin.sym} 2520 -900 0 1 {name=l104 sig_type=std_logic lab=vdd}
T {small inverter, drives the NAND alone} 2590 -920 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 -750 0 0 {name=MNB1
W=0.5
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2520 -780 0 1 {name=l105 sig_type=std_logic lab=cb}
C {lab_pin.sym} 2520 -720 0 1 {name=l106 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2480 -750 0 0 {name=l107 sig_type=std_logic lab=st}
C {lab_pin.sym} 2520 -750 0 1 {name=l108 sig_type=std_logic lab=vss}
T {half the PMOS width} 2590 -770 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -550 0 0 {name=MPB2
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2520 -520 0 1 {name=l109 sig_type=std_logic lab=clamp}
C {lab_pin.sym} 2520 -580 0 1 {name=l110 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2480 -550 0 0 {name=l111 sig_type=std_logic lab=cb}
C {lab_pin.sym} 2520 -550 0 1 {name=l112 sig_type=std_logic lab=vdd}
T {NAND with pdb, so clamp rises with pd at once} 2590 -570 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -400 0 0 {name=MPB3
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2520 -370 0 1 {name=l113 sig_type=std_logic lab=clamp}
C {lab_pin.sym} 2520 -430 0 1 {name=l114 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2480 -400 0 0 {name=l115 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 2520 -400 0 1 {name=l116 sig_type=std_logic lab=vdd}
T {same as MPB2} 2590 -420 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 -250 0 0 {name=MNB2
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2520 -280 0 1 {name=l117 sig_type=std_logic lab=clamp}
C {lab_pin.sym} 2520 -220 0 1 {name=l118 sig_type=std_logic lab=nx}
C {lab_pin.sym} 2480 -250 0 0 {name=l119 sig_type=std_logic lab=cb}
C {lab_pin.sym} 2520 -250 0 1 {name=l120 sig_type=std_logic lab=vss}
T {series pair, drives about 100 fF} 2590 -270 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 -100 0 0 {name=MNB3
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2520 -130 0 1 {name=l121 sig_type=std_logic lab=nx}
C {lab_pin.sym} 2520 -70 0 1 {name=l122 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2480 -100 0 0 {name=l123 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 2520 -100 0 1 {name=l124 sig_type=std_logic lab=vss}
T {same as MNB2} 2590 -120 0 0 0.20 0.20 {}
