v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {REFERENCE AND MIRRORS} -300 -1140 0 0 0.40 0.40 {}
T {POWER-DOWN INVERTER} 1160 -1140 0 0 0.40 0.40 {}
T {CLAMP ONE-SHOT} 1500 -1140 0 0 0.40 0.40 {}
T {SCHMITT TRIGGER} 1900 -1140 0 0 0.40 0.40 {}
T {CLAMP DRIVER} 2420 -1140 0 0 0.40 0.40 {}
T {The RC node is held at vss in power-down, so neither state draws static current.} 1420 -1100 0 0 0.20 0.20 {}
C {iopin.sym} -300 -1000 0 1 {name=p1 lab=vdd}
C {iopin.sym} -300 0 0 1 {name=p2 lab=vss}
C {ipin.sym} -300 -400 0 0 {name=p3 lab=ibias}
C {ipin.sym} -300 -500 0 0 {name=p4 lab=pd}
C {opin.sym} 420 -700 1 0 {name=p5 lab=ib1_1}
C {opin.sym} 580 -700 1 0 {name=p6 lab=ib2_1}
C {opin.sym} 740 -700 1 0 {name=p7 lab=ib1_2}
C {opin.sym} 900 -700 1 0 {name=p8 lab=ib2_2}
C {opin.sym} 2960 -760 0 0 {name=p9 lab=clamp}
N -300 -1000 2980 -1000 {lab=vdd}
N -300 0 2980 0 {lab=vss}
N -300 -500 -240 -500 {lab=pd}
C {lab_pin.sym} -240 -500 0 1 {name=l1 lab=pd}

C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=MNREFC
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
T {weak inversion, 0.25 uA/sq,
holds MNREF at Vds 0.2 V} 60 -350 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -150 0 0 {name=MNREF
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
T {W/L=1 at 10 uA, strong
inversion for Vt matching} 60 -200 0 0 0.20 0.20 {}
N -300 -400 540 -400 {lab=ibias}
N 20 -330 20 -400 {lab=ibias}
N 20 -270 20 -180 {lab=na}
N 20 -120 20 0 {lab=vss}
N -60 -400 -60 -150 {lab=ibias}
N -60 -300 -20 -300 {lab=ibias}
N -60 -150 -20 -150 {lab=ibias}
C {lab_pin.sym} 20 -300 0 1 {name=l2 lab=vss}
C {lab_pin.sym} 20 -150 0 1 {name=l3 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -160 -150 0 0 {name=MNOFF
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
T {ibias to vss in power-down, L=0.5 for leakage} -300 -80 0 0 0.20 0.20 {}
N -140 -180 -140 -400 {lab=ibias}
N -140 -120 -140 0 {lab=vss}
C {lab_pin.sym} -180 -150 0 0 {name=l4 lab=pd}
C {lab_pin.sym} -140 -150 0 1 {name=l5 lab=vss}
C {capa.sym} -230 -300 0 0 {name=CW1
m=1
value=20f
footprint=1206
device="ceramic capacitor"}
T {wire-load estimate} -300 -250 0 0 0.20 0.20 {}
N -230 -330 -230 -400 {lab=ibias}
N -230 -270 -230 0 {lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 600 -300 0 0 {name=MNSINKC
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
T {copy of MNREFC, so MNSINK sees the Vds of MNREF} 660 -330 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -150 0 0 {name=MNSINK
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
T {copy of MNREF, 10 uA into the PMOS diode} 660 -180 0 0 0.20 0.20 {}
N 540 -400 540 -150 {lab=ibias}
N 540 -300 580 -300 {lab=ibias}
N 540 -150 580 -150 {lab=ibias}
N 620 -270 620 -180 {lab=nb}
N 620 -120 620 0 {lab=vss}
N 620 -330 620 -800 {lab=pb}
C {lab_pin.sym} 620 -300 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 620 -150 0 1 {name=l7 lab=vss}

C {sky130_fd_pr/pfet_01v8.sym} 200 -900 0 0 {name=MPDIO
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
T {10 fingers of 4/2, 0.5 uA/sq keeps pb above 0.4 V at ss_cold} 40 -1060 0 0 0.20 0.20 {}
N 220 -930 220 -1000 {lab=vdd}
N 220 -870 220 -800 {lab=pb}
N 180 -900 160 -900 {lab=pb}
N 160 -900 160 -800 {lab=pb}
N 160 -800 1060 -800 {lab=pb}
C {lab_pin.sym} 220 -900 0 1 {name=l8 lab=vdd}
C {capa.sym} 980 -550 0 0 {name=CW2
m=1
value=30f
footprint=1206
device="ceramic capacitor"}
T {wire-load estimate} 1000 -520 0 0 0.20 0.20 {}
N 980 -580 980 -800 {lab=pb}
N 980 -520 980 0 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 -900 0 0 {name=MP11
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
T {MP11: 10 uA, 10 fingers, same finger as MPDIO} 240 -660 0 0 0.20 0.20 {}
N 420 -930 420 -1000 {lab=vdd}
N 380 -900 380 -800 {lab=pb}
N 420 -870 420 -700 {lab=ib1_1}
C {lab_pin.sym} 420 -900 0 1 {name=l9 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 560 -900 0 0 {name=MP21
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
T {MP21: 16 uA, 16 fingers} 240 -630 0 0 0.20 0.20 {}
N 580 -930 580 -1000 {lab=vdd}
N 540 -900 540 -800 {lab=pb}
N 580 -870 580 -700 {lab=ib2_1}
C {lab_pin.sym} 580 -900 0 1 {name=l10 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 720 -900 0 0 {name=MP12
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
T {MP12: 10 uA, 10 fingers} 240 -600 0 0 0.20 0.20 {}
N 740 -930 740 -1000 {lab=vdd}
N 700 -900 700 -800 {lab=pb}
N 740 -870 740 -700 {lab=ib1_2}
C {lab_pin.sym} 740 -900 0 1 {name=l11 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 880 -900 0 0 {name=MP22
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
T {MP22: 15 uA, 15 fingers, section 2 sinks the larger Miller current} 240 -570 0 0 0.20 0.20 {}
N 900 -930 900 -1000 {lab=vdd}
N 860 -900 860 -800 {lab=pb}
N 900 -870 900 -700 {lab=ib2_2}
C {lab_pin.sym} 900 -900 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1040 -900 0 0 {name=MPOFF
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
T {pb to vdd in power-down, L=0.5 for leakage} 620 -1060 0 0 0.20 0.20 {}
N 1060 -930 1060 -1000 {lab=vdd}
N 1060 -870 1060 -800 {lab=pb}
C {lab_pin.sym} 1020 -900 0 0 {name=l13 lab=pdb}
C {lab_pin.sym} 1060 -900 0 1 {name=l14 lab=vdd}

C {sky130_fd_pr/pfet_01v8.sym} 1300 -900 0 0 {name=MPINV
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
T {L=0.5 on every logic device, min length leaks 57 nA at ff_hot} 1160 -1060 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -150 0 0 {name=MNINV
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
T {half the PMOS width, drives 330 kohm and gates} 1160 -80 0 0 0.20 0.20 {}
N 1320 -930 1320 -1000 {lab=vdd}
N 1320 -870 1320 -180 {lab=pdb}
N 1320 -120 1320 0 {lab=vss}
N 1280 -900 1240 -900 {lab=pd}
N 1240 -900 1240 -150 {lab=pd}
N 1240 -150 1280 -150 {lab=pd}
N 1200 -500 1240 -500 {lab=pd}
C {lab_pin.sym} 1200 -500 0 0 {name=l15 lab=pd}
C {lab_pin.sym} 1320 -900 0 1 {name=l16 lab=vdd}
C {lab_pin.sym} 1320 -150 0 1 {name=l17 lab=vss}

C {sky130_fd_pr/res_high_po.sym} 1500 -750 0 0 {name=R1
W=0.35
L=89
model=res_high_po
spiceprefix=X
mult=1}
T {4 segments of 0.35 x 89 um, 330 kohm, interval 1.49 us at tt} 1540 -760 0 0 0.20 0.20 {}
C {sky130_fd_pr/res_high_po.sym} 1500 -630 0 0 {name=R2
W=0.35
L=89
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 1500 -510 0 0 {name=R3
W=0.35
L=89
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 1500 -390 0 0 {name=R4
W=0.35
L=89
model=res_high_po
spiceprefix=X
mult=1}
N 1320 -820 1500 -820 {lab=pdb}
N 1500 -820 1500 -780 {lab=pdb}
N 1500 -720 1500 -660 {lab=r1}
N 1500 -600 1500 -540 {lab=r2}
N 1500 -480 1500 -420 {lab=r3}
N 1500 -360 1500 -300 {lab=rc}
N 1480 -750 1460 -750 {lab=vss}
N 1480 -630 1460 -630 {lab=vss}
N 1480 -510 1460 -510 {lab=vss}
N 1480 -390 1460 -390 {lab=vss}
N 1460 -750 1460 0 {lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 -270 0 0 {name=CT model=cap_mim_m3_1 W=44 L=44 MF=1 spiceprefix=X}
T {44 x 44 um, 3.9 pF, bottom plate on vss} 1380 -230 0 1 0.20 0.20 {}
N 1500 -240 1500 0 {lab=vss}
N 1500 -300 1940 -300 {lab=rc}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -150 0 0 {name=MNDIS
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
T {empties CT within 50 ns of pd rising} 1540 -60 0 0 0.20 0.20 {}
N 1620 -180 1620 -300 {lab=rc}
N 1620 -120 1620 0 {lab=vss}
C {lab_pin.sym} 1580 -150 0 0 {name=l18 lab=pd}
C {lab_pin.sym} 1620 -150 0 1 {name=l19 lab=vss}
C {capa.sym} 1760 -230 0 0 {name=CW3
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
T {wire-load estimate} 1780 -200 0 0 0.20 0.20 {}
N 1760 -260 1760 -300 {lab=rc}
N 1760 -200 1760 0 {lab=vss}

C {sky130_fd_pr/pfet_01v8.sym} 2000 -850 0 0 {name=MPS1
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
T {L=1 limits crowbar current on the slow ramp} 1740 -890 0 1 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -700 0 0 {name=MPS2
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
T {same as MPS1} 1900 -700 0 1 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -550 0 0 {name=MNS2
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
T {0.5/1, loads the RC node with under 5 fF} 1740 -590 0 1 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -400 0 0 {name=MNS1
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
T {same as MNS2} 1900 -400 0 1 0.20 0.20 {}
N 2020 -880 2020 -1000 {lab=vdd}
N 2020 -820 2020 -730 {lab=sp}
N 2020 -670 2020 -580 {lab=st}
N 2020 -520 2020 -430 {lab=sn}
N 2020 -370 2020 0 {lab=vss}
N 1940 -850 1940 -300 {lab=rc}
N 1940 -850 1980 -850 {lab=rc}
N 1940 -700 1980 -700 {lab=rc}
N 1940 -550 1980 -550 {lab=rc}
N 1940 -400 1980 -400 {lab=rc}
C {lab_pin.sym} 2020 -850 0 1 {name=l20 lab=vdd}
C {lab_pin.sym} 2020 -700 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 2020 -550 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 2020 -400 0 1 {name=l23 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -760 0 0 {name=MPS3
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
T {feedback, sets the falling threshold} 2240 -830 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -510 0 0 {name=MNS3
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
T {feedback, rising threshold 0.62 to 0.67 vdd} 2240 -440 0 0 0.20 0.20 {}
N 2020 -790 2220 -790 {lab=sp}
N 2020 -470 2220 -470 {lab=sn}
N 2220 -480 2220 -470 {lab=sn}
N 2020 -625 2140 -625 {lab=st}
N 2140 -625 2440 -625 {lab=st}
N 2140 -760 2140 -510 {lab=st}
N 2140 -760 2180 -760 {lab=st}
N 2140 -510 2180 -510 {lab=st}
C {lab_pin.sym} 2220 -730 0 1 {name=l24 lab=vss}
C {lab_pin.sym} 2220 -760 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 2220 -540 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 2220 -510 0 1 {name=l27 lab=vss}

C {sky130_fd_pr/pfet_01v8.sym} 2500 -850 0 0 {name=MPB1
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
T {small inverter, drives the NAND alone} 2380 -1060 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 -550 0 0 {name=MNB1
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
T {half the PMOS width} 2400 -470 0 1 0.20 0.20 {}
N 2520 -880 2520 -1000 {lab=vdd}
N 2520 -820 2520 -580 {lab=cb}
N 2520 -520 2520 0 {lab=vss}
N 2480 -850 2440 -850 {lab=st}
N 2440 -850 2440 -550 {lab=st}
N 2440 -550 2480 -550 {lab=st}
N 2520 -700 2640 -700 {lab=cb}
C {lab_pin.sym} 2520 -850 0 1 {name=l28 lab=vdd}
C {lab_pin.sym} 2520 -550 0 1 {name=l29 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -850 0 0 {name=MPB2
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
T {NAND with pdb, so clamp rises with pd at once} 2660 -1060 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} 2860 -850 0 0 {name=MPB3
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
T {same as MPB2} 2900 -870 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -550 0 0 {name=MNB2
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
T {series pair, drives about 100 fF} 2760 -560 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -400 0 0 {name=MNB3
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
T {same as MNB2} 2760 -410 0 0 0.20 0.20 {}
N 2720 -880 2720 -1000 {lab=vdd}
N 2880 -880 2880 -1000 {lab=vdd}
N 2720 -820 2720 -580 {lab=clamp}
N 2880 -820 2880 -760 {lab=clamp}
N 2720 -760 2960 -760 {lab=clamp}
N 2720 -520 2720 -430 {lab=nx}
N 2720 -370 2720 0 {lab=vss}
N 2640 -850 2680 -850 {lab=cb}
N 2640 -850 2640 -550 {lab=cb}
N 2640 -550 2680 -550 {lab=cb}
C {lab_pin.sym} 2840 -850 0 0 {name=l30 lab=pdb}
C {lab_pin.sym} 2680 -400 0 0 {name=l31 lab=pdb}
C {lab_pin.sym} 2720 -850 0 1 {name=l32 lab=vdd}
C {lab_pin.sym} 2880 -850 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 2720 -550 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 2720 -400 0 1 {name=l35 lab=vss}
C {lab_wire.sym} 20 -230 0 0 {name=lw1 sig_type=std_logic lab=na}
C {lab_wire.sym} 620 -230 0 0 {name=lw2 sig_type=std_logic lab=nb}
C {lab_wire.sym} 620 -500 0 0 {name=lw3 sig_type=std_logic lab=pb}
C {lab_wire.sym} 1320 -500 0 0 {name=lw4 sig_type=std_logic lab=pdb}
C {lab_wire.sym} 1500 -690 0 0 {name=lw5 sig_type=std_logic lab=r1}
C {lab_wire.sym} 1500 -570 0 0 {name=lw6 sig_type=std_logic lab=r2}
C {lab_wire.sym} 1500 -450 0 0 {name=lw7 sig_type=std_logic lab=r3}
C {lab_wire.sym} 1700 -300 0 0 {name=lw8 sig_type=std_logic lab=rc}
C {lab_wire.sym} 2100 -790 0 0 {name=lw9 sig_type=std_logic lab=sp}
C {lab_wire.sym} 2300 -625 0 0 {name=lw10 sig_type=std_logic lab=st}
C {lab_wire.sym} 2100 -470 0 0 {name=lw11 sig_type=std_logic lab=sn}
C {lab_wire.sym} 2580 -700 0 0 {name=lw12 sig_type=std_logic lab=cb}
C {lab_wire.sym} 2720 -480 0 0 {name=lw13 sig_type=std_logic lab=nx}
