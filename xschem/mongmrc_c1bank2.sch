v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -900 0 0 {name=p1 lab=a}
C {iopin.sym} -600 -860 0 0 {name=p2 lab=b}
C {iopin.sym} -600 -820 0 0 {name=p3 lab=vdd}
C {iopin.sym} -600 -780 0 0 {name=p4 lab=vss}
C {ipin.sym} -600 -740 0 0 {name=p5 lab=tc1_3}
C {ipin.sym} -600 -700 0 0 {name=p6 lab=tc1_2}
C {ipin.sym} -600 -660 0 0 {name=p7 lab=tc1_1}
C {ipin.sym} -600 -620 0 0 {name=p8 lab=tc1_0}
T {FIXED PART} -200 -1000 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -800 0 0 {name=CFA[2:0] model=cap_mim_m3_1 W=30 L=20.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -830 0 0 {name=l1 sig_type=std_logic lab=b}
C {lab_pin.sym} 0 -770 0 0 {name=l2 sig_type=std_logic lab=a}
T {fixed part 7.3 pF, retune L or count} 70 -820 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -600 0 0 {name=CFB[2:0] model=cap_mim_m3_1 W=30 L=20.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -630 0 0 {name=l3 sig_type=std_logic lab=a}
C {lab_pin.sym} 0 -570 0 0 {name=l4 sig_type=std_logic lab=b}
T {mirror of CFA, bottom plate on b} 70 -620 0 0 0.25 0.25 {}
T {BINARY UNITS, ONE HALF SWITCHED ON EACH SIDE} -200 -420 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -250 0 0 {name=C0A model=cap_mim_m3_1 W=10.3 L=10.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -280 0 0 {name=l5 sig_type=std_logic lab=xa0}
C {lab_pin.sym} 0 -220 0 0 {name=l6 sig_type=std_logic lab=a}
T {unit 0.44 pF = 0.06 of fixed, two halves} 70 -270 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -250 0 0 {name=C0B model=cap_mim_m3_1 W=10.3 L=10.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 -280 0 0 {name=l7 sig_type=std_logic lab=xb0}
C {lab_pin.sym} 500 -220 0 0 {name=l8 sig_type=std_logic lab=b}
T {mirror of C0A} 570 -270 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 50 0 0 0 {name=MN0A
W=1.5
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
C {lab_pin.sym} 70 -30 0 1 {name=l9 sig_type=std_logic lab=xa0}
C {lab_pin.sym} 70 30 0 1 {name=l10 sig_type=std_logic lab=b}
C {lab_pin.sym} 30 0 0 0 {name=l11 sig_type=std_logic lab=en0}
C {lab_pin.sym} 70 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {Ron*Cunit 6 ns at ss_cold, vdd/2} 110 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 50 180 0 0 {name=MP0A
W=1.5
L=0.35
nf=1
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
C {lab_pin.sym} 70 210 0 1 {name=l13 sig_type=std_logic lab=xa0}
C {lab_pin.sym} 70 150 0 1 {name=l14 sig_type=std_logic lab=b}
C {lab_pin.sym} 30 180 0 0 {name=l15 sig_type=std_logic lab=en0_b}
C {lab_pin.sym} 70 180 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {lvt, conducts at vdd/2 with 1.62 V} 110 160 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 550 0 0 0 {name=MN0B
W=1.5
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
C {lab_pin.sym} 570 -30 0 1 {name=l17 sig_type=std_logic lab=xb0}
C {lab_pin.sym} 570 30 0 1 {name=l18 sig_type=std_logic lab=a}
C {lab_pin.sym} 530 0 0 0 {name=l19 sig_type=std_logic lab=en0}
C {lab_pin.sym} 570 0 0 1 {name=l20 sig_type=std_logic lab=vss}
T {same as 0A} 610 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 550 180 0 0 {name=MP0B
W=1.5
L=0.35
nf=1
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
C {lab_pin.sym} 570 210 0 1 {name=l21 sig_type=std_logic lab=xb0}
C {lab_pin.sym} 570 150 0 1 {name=l22 sig_type=std_logic lab=a}
C {lab_pin.sym} 530 180 0 0 {name=l23 sig_type=std_logic lab=en0_b}
C {lab_pin.sym} 570 180 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -250 0 0 {name=C1A[1:0] model=cap_mim_m3_1 W=10.3 L=10.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 -280 0 0 {name=l25 sig_type=std_logic lab=xa1}
C {lab_pin.sym} 1000 -220 0 0 {name=l26 sig_type=std_logic lab=a}
T {bit 1, two units} 1070 -270 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 -250 0 0 {name=C1B[1:0] model=cap_mim_m3_1 W=10.3 L=10.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 -280 0 0 {name=l27 sig_type=std_logic lab=xb1}
C {lab_pin.sym} 1500 -220 0 0 {name=l28 sig_type=std_logic lab=b}
T {mirror of C1A} 1570 -270 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1050 0 0 0 {name=MN1A
W=3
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
C {lab_pin.sym} 1070 -30 0 1 {name=l29 sig_type=std_logic lab=xa1}
C {lab_pin.sym} 1070 30 0 1 {name=l30 sig_type=std_logic lab=b}
C {lab_pin.sym} 1030 0 0 0 {name=l31 sig_type=std_logic lab=en1}
C {lab_pin.sym} 1070 0 0 1 {name=l32 sig_type=std_logic lab=vss}
T {3 um, same Ron*C} 1110 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1050 180 0 0 {name=MP1A
W=3
L=0.35
nf=1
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
C {lab_pin.sym} 1070 210 0 1 {name=l33 sig_type=std_logic lab=xa1}
C {lab_pin.sym} 1070 150 0 1 {name=l34 sig_type=std_logic lab=b}
C {lab_pin.sym} 1030 180 0 0 {name=l35 sig_type=std_logic lab=en1_b}
C {lab_pin.sym} 1070 180 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1550 0 0 0 {name=MN1B
W=3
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
C {lab_pin.sym} 1570 -30 0 1 {name=l37 sig_type=std_logic lab=xb1}
C {lab_pin.sym} 1570 30 0 1 {name=l38 sig_type=std_logic lab=a}
C {lab_pin.sym} 1530 0 0 0 {name=l39 sig_type=std_logic lab=en1}
C {lab_pin.sym} 1570 0 0 1 {name=l40 sig_type=std_logic lab=vss}
T {same as 1A} 1610 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1550 180 0 0 {name=MP1B
W=3
L=0.35
nf=1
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
C {lab_pin.sym} 1570 210 0 1 {name=l41 sig_type=std_logic lab=xb1}
C {lab_pin.sym} 1570 150 0 1 {name=l42 sig_type=std_logic lab=a}
C {lab_pin.sym} 1530 180 0 0 {name=l43 sig_type=std_logic lab=en1_b}
C {lab_pin.sym} 1570 180 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 -250 0 0 {name=C2A[3:0] model=cap_mim_m3_1 W=10.3 L=10.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 -280 0 0 {name=l45 sig_type=std_logic lab=xa2}
C {lab_pin.sym} 2000 -220 0 0 {name=l46 sig_type=std_logic lab=a}
T {bit 2, four units} 2070 -270 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 -250 0 0 {name=C2B[3:0] model=cap_mim_m3_1 W=10.3 L=10.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 2500 -280 0 0 {name=l47 sig_type=std_logic lab=xb2}
C {lab_pin.sym} 2500 -220 0 0 {name=l48 sig_type=std_logic lab=b}
T {mirror of C2A} 2570 -270 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2050 0 0 0 {name=MN2A
W=6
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
C {lab_pin.sym} 2070 -30 0 1 {name=l49 sig_type=std_logic lab=xa2}
C {lab_pin.sym} 2070 30 0 1 {name=l50 sig_type=std_logic lab=b}
C {lab_pin.sym} 2030 0 0 0 {name=l51 sig_type=std_logic lab=en2}
C {lab_pin.sym} 2070 0 0 1 {name=l52 sig_type=std_logic lab=vss}
T {6 um, one finger (nf=2 bins badly)} 2110 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2050 180 0 0 {name=MP2A
W=6
L=0.35
nf=1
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
C {lab_pin.sym} 2070 210 0 1 {name=l53 sig_type=std_logic lab=xa2}
C {lab_pin.sym} 2070 150 0 1 {name=l54 sig_type=std_logic lab=b}
C {lab_pin.sym} 2030 180 0 0 {name=l55 sig_type=std_logic lab=en2_b}
C {lab_pin.sym} 2070 180 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2550 0 0 0 {name=MN2B
W=6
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
C {lab_pin.sym} 2570 -30 0 1 {name=l57 sig_type=std_logic lab=xb2}
C {lab_pin.sym} 2570 30 0 1 {name=l58 sig_type=std_logic lab=a}
C {lab_pin.sym} 2530 0 0 0 {name=l59 sig_type=std_logic lab=en2}
C {lab_pin.sym} 2570 0 0 1 {name=l60 sig_type=std_logic lab=vss}
T {same as 2A} 2610 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2550 180 0 0 {name=MP2B
W=6
L=0.35
nf=1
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
C {lab_pin.sym} 2570 210 0 1 {name=l61 sig_type=std_logic lab=xb2}
C {lab_pin.sym} 2570 150 0 1 {name=l62 sig_type=std_logic lab=a}
C {lab_pin.sym} 2530 180 0 0 {name=l63 sig_type=std_logic lab=en2_b}
C {lab_pin.sym} 2570 180 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 -250 0 0 {name=C3A[7:0] model=cap_mim_m3_1 W=10.3 L=10.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 3000 -280 0 0 {name=l65 sig_type=std_logic lab=xa3}
C {lab_pin.sym} 3000 -220 0 0 {name=l66 sig_type=std_logic lab=a}
T {bit 3, eight units} 3070 -270 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3500 -250 0 0 {name=C3B[7:0] model=cap_mim_m3_1 W=10.3 L=10.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 3500 -280 0 0 {name=l67 sig_type=std_logic lab=xb3}
C {lab_pin.sym} 3500 -220 0 0 {name=l68 sig_type=std_logic lab=b}
T {mirror of C3A} 3570 -270 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3050 0 0 0 {name=MN3A
W=12
L=0.15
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
C {lab_pin.sym} 3070 -30 0 1 {name=l69 sig_type=std_logic lab=xa3}
C {lab_pin.sym} 3070 30 0 1 {name=l70 sig_type=std_logic lab=b}
C {lab_pin.sym} 3030 0 0 0 {name=l71 sig_type=std_logic lab=en3}
C {lab_pin.sym} 3070 0 0 1 {name=l72 sig_type=std_logic lab=vss}
T {4 fingers, same Ron*C} 3110 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3050 180 0 0 {name=MP3A
W=12
L=0.35
nf=4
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
C {lab_pin.sym} 3070 210 0 1 {name=l73 sig_type=std_logic lab=xa3}
C {lab_pin.sym} 3070 150 0 1 {name=l74 sig_type=std_logic lab=b}
C {lab_pin.sym} 3030 180 0 0 {name=l75 sig_type=std_logic lab=en3_b}
C {lab_pin.sym} 3070 180 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3550 0 0 0 {name=MN3B
W=12
L=0.15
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
C {lab_pin.sym} 3570 -30 0 1 {name=l77 sig_type=std_logic lab=xb3}
C {lab_pin.sym} 3570 30 0 1 {name=l78 sig_type=std_logic lab=a}
C {lab_pin.sym} 3530 0 0 0 {name=l79 sig_type=std_logic lab=en3}
C {lab_pin.sym} 3570 0 0 1 {name=l80 sig_type=std_logic lab=vss}
T {same as 3A} 3610 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3550 180 0 0 {name=MP3B
W=12
L=0.35
nf=4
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
C {lab_pin.sym} 3570 210 0 1 {name=l81 sig_type=std_logic lab=xb3}
C {lab_pin.sym} 3570 150 0 1 {name=l82 sig_type=std_logic lab=a}
C {lab_pin.sym} 3530 180 0 0 {name=l83 sig_type=std_logic lab=en3_b}
C {lab_pin.sym} 3570 180 0 1 {name=l84 sig_type=std_logic lab=vdd}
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
C {lab_pin.sym} 20 510 0 1 {name=l85 sig_type=std_logic lab=en0_b}
C {lab_pin.sym} 20 450 0 1 {name=l86 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 480 0 0 {name=l87 sig_type=std_logic lab=tc1_0}
C {lab_pin.sym} 20 480 0 1 {name=l88 sig_type=std_logic lab=vdd}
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
C {lab_pin.sym} 20 590 0 1 {name=l89 sig_type=std_logic lab=en0_b}
C {lab_pin.sym} 20 650 0 1 {name=l90 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 620 0 0 {name=l91 sig_type=std_logic lab=tc1_0}
C {lab_pin.sym} 20 620 0 1 {name=l92 sig_type=std_logic lab=vss}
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
C {lab_pin.sym} 220 510 0 1 {name=l93 sig_type=std_logic lab=en0}
C {lab_pin.sym} 220 450 0 1 {name=l94 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 480 0 0 {name=l95 sig_type=std_logic lab=en0_b}
C {lab_pin.sym} 220 480 0 1 {name=l96 sig_type=std_logic lab=vdd}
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
C {lab_pin.sym} 220 590 0 1 {name=l97 sig_type=std_logic lab=en0}
C {lab_pin.sym} 220 650 0 1 {name=l98 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 620 0 0 {name=l99 sig_type=std_logic lab=en0_b}
C {lab_pin.sym} 220 620 0 1 {name=l100 sig_type=std_logic lab=vss}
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
C {lab_pin.sym} 1020 510 0 1 {name=l101 sig_type=std_logic lab=en1_b}
C {lab_pin.sym} 1020 450 0 1 {name=l102 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 480 0 0 {name=l103 sig_type=std_logic lab=tc1_1}
C {lab_pin.sym} 1020 480 0 1 {name=l104 sig_type=std_logic lab=vdd}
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
C {lab_pin.sym} 1020 590 0 1 {name=l105 sig_type=std_logic lab=en1_b}
C {lab_pin.sym} 1020 650 0 1 {name=l106 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 620 0 0 {name=l107 sig_type=std_logic lab=tc1_1}
C {lab_pin.sym} 1020 620 0 1 {name=l108 sig_type=std_logic lab=vss}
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
C {lab_pin.sym} 1220 510 0 1 {name=l109 sig_type=std_logic lab=en1}
C {lab_pin.sym} 1220 450 0 1 {name=l110 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 480 0 0 {name=l111 sig_type=std_logic lab=en1_b}
C {lab_pin.sym} 1220 480 0 1 {name=l112 sig_type=std_logic lab=vdd}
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
C {lab_pin.sym} 1220 590 0 1 {name=l113 sig_type=std_logic lab=en1}
C {lab_pin.sym} 1220 650 0 1 {name=l114 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 620 0 0 {name=l115 sig_type=std_logic lab=en1_b}
C {lab_pin.sym} 1220 620 0 1 {name=l116 sig_type=std_logic lab=vss}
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
C {lab_pin.sym} 2020 510 0 1 {name=l117 sig_type=std_logic lab=en2_b}
C {lab_pin.sym} 2020 450 0 1 {name=l118 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1980 480 0 0 {name=l119 sig_type=std_logic lab=tc1_2}
C {lab_pin.sym} 2020 480 0 1 {name=l120 sig_type=std_logic lab=vdd}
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
C {lab_pin.sym} 2020 590 0 1 {name=l121 sig_type=std_logic lab=en2_b}
C {lab_pin.sym} 2020 650 0 1 {name=l122 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1980 620 0 0 {name=l123 sig_type=std_logic lab=tc1_2}
C {lab_pin.sym} 2020 620 0 1 {name=l124 sig_type=std_logic lab=vss}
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
C {lab_pin.sym} 2220 510 0 1 {name=l125 sig_type=std_logic lab=en2}
C {lab_pin.sym} 2220 450 0 1 {name=l126 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2180 480 0 0 {name=l127 sig_type=std_logic lab=en2_b}
C {lab_pin.sym} 2220 480 0 1 {name=l128 sig_type=std_logic lab=vdd}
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
C {lab_pin.sym} 2220 590 0 1 {name=l129 sig_type=std_logic lab=en2}
C {lab_pin.sym} 2220 650 0 1 {name=l130 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2180 620 0 0 {name=l131 sig_type=std_logic lab=en2_b}
C {lab_pin.sym} 2220 620 0 1 {name=l132 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3000 480 0 0 {name=MPI3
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
C {lab_pin.sym} 3020 510 0 1 {name=l133 sig_type=std_logic lab=en3_b}
C {lab_pin.sym} 3020 450 0 1 {name=l134 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2980 480 0 0 {name=l135 sig_type=std_logic lab=tc1_3}
C {lab_pin.sym} 3020 480 0 1 {name=l136 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3000 620 0 0 {name=MNI3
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
C {lab_pin.sym} 3020 590 0 1 {name=l137 sig_type=std_logic lab=en3_b}
C {lab_pin.sym} 3020 650 0 1 {name=l138 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2980 620 0 0 {name=l139 sig_type=std_logic lab=tc1_3}
C {lab_pin.sym} 3020 620 0 1 {name=l140 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3200 480 0 0 {name=MPB3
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
C {lab_pin.sym} 3220 510 0 1 {name=l141 sig_type=std_logic lab=en3}
C {lab_pin.sym} 3220 450 0 1 {name=l142 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3180 480 0 0 {name=l143 sig_type=std_logic lab=en3_b}
C {lab_pin.sym} 3220 480 0 1 {name=l144 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3200 620 0 0 {name=MNB3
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
C {lab_pin.sym} 3220 590 0 1 {name=l145 sig_type=std_logic lab=en3}
C {lab_pin.sym} 3220 650 0 1 {name=l146 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3180 620 0 0 {name=l147 sig_type=std_logic lab=en3_b}
C {lab_pin.sym} 3220 620 0 1 {name=l148 sig_type=std_logic lab=vss}
