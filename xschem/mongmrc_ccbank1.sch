v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -900 0 0 {name=p1 lab=m}
C {iopin.sym} -600 -860 0 0 {name=p2 lab=o}
C {iopin.sym} -600 -820 0 0 {name=p3 lab=vdd}
C {iopin.sym} -600 -780 0 0 {name=p4 lab=vss}
C {ipin.sym} -600 -740 0 0 {name=p5 lab=tcc_2}
C {ipin.sym} -600 -700 0 0 {name=p6 lab=tcc_1}
C {ipin.sym} -600 -660 0 0 {name=p7 lab=tcc_0}
T {FIXED PART} -200 -1000 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -700 0 0 {name=CF[16:0] model=cap_mim_m3_1 W=30 L=28.99 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -730 0 0 {name=l1 sig_type=std_logic lab=m}
C {lab_pin.sym} 0 -670 0 0 {name=l2 sig_type=std_logic lab=o}
T {fixed part 29.9 pF, bottom plate on o, sets code 0 at 1.044 MHz at ss_hot} 70 -720 0 0 0.25 0.25 {}
T {BINARY UNITS, SWITCHED ON THE MILLER SIDE} -200 -420 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -250 0 0 {name=C0[2:0] model=cap_mim_m3_1 W=26.12 L=26.12 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -280 0 0 {name=l3 sig_type=std_logic lab=x0}
C {lab_pin.sym} 0 -220 0 0 {name=l4 sig_type=std_logic lab=o}
T {unit 4.14 pF in three devices of at most 30 um a side, span 1.97: code 7 reaches 0.96 MHz at ff_cold} 70 -270 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 50 0 0 0 {name=MN0
W=22
L=0.15
nf=3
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
C {lab_pin.sym} 70 -30 0 1 {name=l5 sig_type=std_logic lab=x0}
C {lab_pin.sym} 70 30 0 1 {name=l6 sig_type=std_logic lab=m}
C {lab_pin.sym} 30 0 0 0 {name=l7 sig_type=std_logic lab=en0}
C {lab_pin.sym} 70 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {Ron*Cunit 6.5 ns at ss_cold, m = vdd-0.8} 110 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 50 180 0 0 {name=MP0
W=22
L=0.35
nf=3
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 70 210 0 1 {name=l9 sig_type=std_logic lab=x0}
C {lab_pin.sym} 70 150 0 1 {name=l10 sig_type=std_logic lab=m}
C {lab_pin.sym} 30 180 0 0 {name=l11 sig_type=std_logic lab=en0_b}
C {lab_pin.sym} 70 180 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {lvt, most of the drive at the m level} 110 160 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -250 0 0 {name=C1[5:0] model=cap_mim_m3_1 W=26.12 L=26.12 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 -280 0 0 {name=l13 sig_type=std_logic lab=x1}
C {lab_pin.sym} 1000 -220 0 0 {name=l14 sig_type=std_logic lab=o}
T {bit 1, six devices} 1070 -270 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1050 0 0 0 {name=MN1
W=44
L=0.15
nf=6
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
C {lab_pin.sym} 1070 -30 0 1 {name=l15 sig_type=std_logic lab=x1}
C {lab_pin.sym} 1070 30 0 1 {name=l16 sig_type=std_logic lab=m}
C {lab_pin.sym} 1030 0 0 0 {name=l17 sig_type=std_logic lab=en1}
C {lab_pin.sym} 1070 0 0 1 {name=l18 sig_type=std_logic lab=vss}
T {6 fingers, same Ron*C} 1110 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1050 180 0 0 {name=MP1
W=44
L=0.35
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1070 210 0 1 {name=l19 sig_type=std_logic lab=x1}
C {lab_pin.sym} 1070 150 0 1 {name=l20 sig_type=std_logic lab=m}
C {lab_pin.sym} 1030 180 0 0 {name=l21 sig_type=std_logic lab=en1_b}
C {lab_pin.sym} 1070 180 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 -250 0 0 {name=C2[11:0] model=cap_mim_m3_1 W=26.12 L=26.12 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 -280 0 0 {name=l23 sig_type=std_logic lab=x2}
C {lab_pin.sym} 2000 -220 0 0 {name=l24 sig_type=std_logic lab=o}
T {bit 2, twelve devices} 2070 -270 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2050 0 0 0 {name=MN2
W=88
L=0.15
nf=12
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
C {lab_pin.sym} 2070 -30 0 1 {name=l25 sig_type=std_logic lab=x2}
C {lab_pin.sym} 2070 30 0 1 {name=l26 sig_type=std_logic lab=m}
C {lab_pin.sym} 2030 0 0 0 {name=l27 sig_type=std_logic lab=en2}
C {lab_pin.sym} 2070 0 0 1 {name=l28 sig_type=std_logic lab=vss}
T {12 fingers, same Ron*C} 2110 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2050 180 0 0 {name=MP2
W=88
L=0.35
nf=12
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2070 210 0 1 {name=l29 sig_type=std_logic lab=x2}
C {lab_pin.sym} 2070 150 0 1 {name=l30 sig_type=std_logic lab=m}
C {lab_pin.sym} 2030 180 0 0 {name=l31 sig_type=std_logic lab=en2_b}
C {lab_pin.sym} 2070 180 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {SWITCH DRIVE} -200 380 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 480 0 0 {name=MPI0
W=0.84
L=0.15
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
C {lab_pin.sym} 20 510 0 1 {name=l33 sig_type=std_logic lab=en0_b}
C {lab_pin.sym} 20 450 0 1 {name=l34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 480 0 0 {name=l35 sig_type=std_logic lab=tcc_0}
C {lab_pin.sym} 20 480 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {static code, minimum size} 60 460 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 620 0 0 {name=MNI0
W=0.42
L=0.15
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
C {lab_pin.sym} 20 590 0 1 {name=l37 sig_type=std_logic lab=en0_b}
C {lab_pin.sym} 20 650 0 1 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 620 0 0 {name=l39 sig_type=std_logic lab=tcc_0}
C {lab_pin.sym} 20 620 0 1 {name=l40 sig_type=std_logic lab=vss}
T {standard Vt, no leakage path} 60 600 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 480 0 0 {name=MPB0
W=0.84
L=0.15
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
C {lab_pin.sym} 220 510 0 1 {name=l41 sig_type=std_logic lab=en0}
C {lab_pin.sym} 220 450 0 1 {name=l42 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 480 0 0 {name=l43 sig_type=std_logic lab=en0_b}
C {lab_pin.sym} 220 480 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {buffer, pin sees one gate} 260 460 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 620 0 0 {name=MNB0
W=0.42
L=0.15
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
C {lab_pin.sym} 220 590 0 1 {name=l45 sig_type=std_logic lab=en0}
C {lab_pin.sym} 220 650 0 1 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 620 0 0 {name=l47 sig_type=std_logic lab=en0_b}
C {lab_pin.sym} 220 620 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 480 0 0 {name=MPI1
W=0.84
L=0.15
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
C {lab_pin.sym} 1020 510 0 1 {name=l49 sig_type=std_logic lab=en1_b}
C {lab_pin.sym} 1020 450 0 1 {name=l50 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 480 0 0 {name=l51 sig_type=std_logic lab=tcc_1}
C {lab_pin.sym} 1020 480 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 620 0 0 {name=MNI1
W=0.42
L=0.15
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
C {lab_pin.sym} 1020 590 0 1 {name=l53 sig_type=std_logic lab=en1_b}
C {lab_pin.sym} 1020 650 0 1 {name=l54 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 620 0 0 {name=l55 sig_type=std_logic lab=tcc_1}
C {lab_pin.sym} 1020 620 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 480 0 0 {name=MPB1
W=0.84
L=0.15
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
C {lab_pin.sym} 1220 510 0 1 {name=l57 sig_type=std_logic lab=en1}
C {lab_pin.sym} 1220 450 0 1 {name=l58 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 480 0 0 {name=l59 sig_type=std_logic lab=en1_b}
C {lab_pin.sym} 1220 480 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 620 0 0 {name=MNB1
W=0.42
L=0.15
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
C {lab_pin.sym} 1220 590 0 1 {name=l61 sig_type=std_logic lab=en1}
C {lab_pin.sym} 1220 650 0 1 {name=l62 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 620 0 0 {name=l63 sig_type=std_logic lab=en1_b}
C {lab_pin.sym} 1220 620 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 480 0 0 {name=MPI2
W=0.84
L=0.15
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
C {lab_pin.sym} 2020 510 0 1 {name=l65 sig_type=std_logic lab=en2_b}
C {lab_pin.sym} 2020 450 0 1 {name=l66 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1980 480 0 0 {name=l67 sig_type=std_logic lab=tcc_2}
C {lab_pin.sym} 2020 480 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 620 0 0 {name=MNI2
W=0.42
L=0.15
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
C {lab_pin.sym} 2020 590 0 1 {name=l69 sig_type=std_logic lab=en2_b}
C {lab_pin.sym} 2020 650 0 1 {name=l70 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1980 620 0 0 {name=l71 sig_type=std_logic lab=tcc_2}
C {lab_pin.sym} 2020 620 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2200 480 0 0 {name=MPB2
W=0.84
L=0.15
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
C {lab_pin.sym} 2220 510 0 1 {name=l73 sig_type=std_logic lab=en2}
C {lab_pin.sym} 2220 450 0 1 {name=l74 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2180 480 0 0 {name=l75 sig_type=std_logic lab=en2_b}
C {lab_pin.sym} 2220 480 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2200 620 0 0 {name=MNB2
W=0.42
L=0.15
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
C {lab_pin.sym} 2220 590 0 1 {name=l77 sig_type=std_logic lab=en2}
C {lab_pin.sym} 2220 650 0 1 {name=l78 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2180 620 0 0 {name=l79 sig_type=std_logic lab=en2_b}
C {lab_pin.sym} 2220 620 0 1 {name=l80 sig_type=std_logic lab=vss}
