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
T {C1 floats between a and b. Every part comes in two halves, one with its bottom plate on each side.} -200 -1150 0 0 0.3 0.3 {}
T {Device sides (cf, cu) and switch widths (w0 to w3, nf0 to nf3) are the section's parameters.} -200 -1110 0 0 0.3 0.3 {}
T {FIXED PART} -200 -1000 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -800 0 0 {name=CFA[4:0] model=cap_mim_m3_1 W=\{cf\} L=\{cf\} MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -830 0 0 {name=l1 sig_type=std_logic lab=b}
C {lab_pin.sym} 0 -770 0 0 {name=l2 sig_type=std_logic lab=a}
T {half the fixed part, bottom plate on a} 70 -820 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -800 0 0 {name=CFB[4:0] model=cap_mim_m3_1 W=\{cf\} L=\{cf\} MF=1 spiceprefix=X}
C {lab_pin.sym} 700 -830 0 0 {name=l3 sig_type=std_logic lab=a}
C {lab_pin.sym} 700 -770 0 0 {name=l4 sig_type=std_logic lab=b}
T {mirror of CFA} 770 -820 0 0 0.25 0.25 {}
T {BINARY UNITS, ONE HALF SWITCHED ON EACH SIDE} -200 -500 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -350 0 0 {name=C0A model=cap_mim_m3_1 W=\{cu\} L=\{cu\} MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -380 0 0 {name=l5 sig_type=std_logic lab=xa0}
C {lab_pin.sym} 0 -320 0 0 {name=l6 sig_type=std_logic lab=a}
T {bit 0, 1 device a half} 70 -370 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -350 0 0 {name=C0B model=cap_mim_m3_1 W=\{cu\} L=\{cu\} MF=1 spiceprefix=X}
C {lab_pin.sym} 500 -380 0 0 {name=l7 sig_type=std_logic lab=xb0}
C {lab_pin.sym} 500 -320 0 0 {name=l8 sig_type=std_logic lab=b}
C {sky130_fd_pr/nfet_01v8.sym} 50 -100 0 0 {name=MN0A
W=\{w0\}
L=0.15
nf=\{nf0\}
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
C {lab_pin.sym} 70 -130 0 1 {name=l9 sig_type=std_logic lab=xa0}
C {lab_pin.sym} 70 -70 0 1 {name=l10 sig_type=std_logic lab=b}
C {lab_pin.sym} 30 -100 0 0 {name=l11 sig_type=std_logic lab=en0}
C {lab_pin.sym} 70 -100 0 1 {name=l12 sig_type=std_logic lab=vss}
T {Ron*C of the half unit near 6 ns at ss_cold, vdd/2} 110 -120 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 50 80 0 0 {name=MP0A
W=\{w0\}
L=0.35
nf=\{nf0\}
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
C {lab_pin.sym} 70 50 0 1 {name=l13 sig_type=std_logic lab=b}
C {lab_pin.sym} 70 110 0 1 {name=l14 sig_type=std_logic lab=xa0}
C {lab_pin.sym} 30 80 0 0 {name=l15 sig_type=std_logic lab=en0_b}
C {lab_pin.sym} 70 80 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {lvt, conducts at vdd/2 with 1.62 V} 110 60 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 550 -100 0 0 {name=MN0B
W=\{w0\}
L=0.15
nf=\{nf0\}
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
C {lab_pin.sym} 570 -130 0 1 {name=l17 sig_type=std_logic lab=xb0}
C {lab_pin.sym} 570 -70 0 1 {name=l18 sig_type=std_logic lab=a}
C {lab_pin.sym} 530 -100 0 0 {name=l19 sig_type=std_logic lab=en0}
C {lab_pin.sym} 570 -100 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 550 80 0 0 {name=MP0B
W=\{w0\}
L=0.35
nf=\{nf0\}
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
C {lab_pin.sym} 570 50 0 1 {name=l21 sig_type=std_logic lab=a}
C {lab_pin.sym} 570 110 0 1 {name=l22 sig_type=std_logic lab=xb0}
C {lab_pin.sym} 530 80 0 0 {name=l23 sig_type=std_logic lab=en0_b}
C {lab_pin.sym} 570 80 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -350 0 0 {name=C1A[1:0] model=cap_mim_m3_1 W=\{cu\} L=\{cu\} MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 -380 0 0 {name=l25 sig_type=std_logic lab=xa1}
C {lab_pin.sym} 1000 -320 0 0 {name=l26 sig_type=std_logic lab=a}
T {bit 1, 2 devices a half} 1070 -370 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 -350 0 0 {name=C1B[1:0] model=cap_mim_m3_1 W=\{cu\} L=\{cu\} MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 -380 0 0 {name=l27 sig_type=std_logic lab=xb1}
C {lab_pin.sym} 1500 -320 0 0 {name=l28 sig_type=std_logic lab=b}
C {sky130_fd_pr/nfet_01v8.sym} 1050 -100 0 0 {name=MN1A
W=\{w1\}
L=0.15
nf=\{nf1\}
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
C {lab_pin.sym} 1070 -130 0 1 {name=l29 sig_type=std_logic lab=xa1}
C {lab_pin.sym} 1070 -70 0 1 {name=l30 sig_type=std_logic lab=b}
C {lab_pin.sym} 1030 -100 0 0 {name=l31 sig_type=std_logic lab=en1}
C {lab_pin.sym} 1070 -100 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1050 80 0 0 {name=MP1A
W=\{w1\}
L=0.35
nf=\{nf1\}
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
C {lab_pin.sym} 1070 50 0 1 {name=l33 sig_type=std_logic lab=b}
C {lab_pin.sym} 1070 110 0 1 {name=l34 sig_type=std_logic lab=xa1}
C {lab_pin.sym} 1030 80 0 0 {name=l35 sig_type=std_logic lab=en1_b}
C {lab_pin.sym} 1070 80 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1550 -100 0 0 {name=MN1B
W=\{w1\}
L=0.15
nf=\{nf1\}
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
C {lab_pin.sym} 1570 -130 0 1 {name=l37 sig_type=std_logic lab=xb1}
C {lab_pin.sym} 1570 -70 0 1 {name=l38 sig_type=std_logic lab=a}
C {lab_pin.sym} 1530 -100 0 0 {name=l39 sig_type=std_logic lab=en1}
C {lab_pin.sym} 1570 -100 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1550 80 0 0 {name=MP1B
W=\{w1\}
L=0.35
nf=\{nf1\}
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
C {lab_pin.sym} 1570 50 0 1 {name=l41 sig_type=std_logic lab=a}
C {lab_pin.sym} 1570 110 0 1 {name=l42 sig_type=std_logic lab=xb1}
C {lab_pin.sym} 1530 80 0 0 {name=l43 sig_type=std_logic lab=en1_b}
C {lab_pin.sym} 1570 80 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 -350 0 0 {name=C2A[3:0] model=cap_mim_m3_1 W=\{cu\} L=\{cu\} MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 -380 0 0 {name=l45 sig_type=std_logic lab=xa2}
C {lab_pin.sym} 2000 -320 0 0 {name=l46 sig_type=std_logic lab=a}
T {bit 2, 4 devices a half} 2070 -370 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 -350 0 0 {name=C2B[3:0] model=cap_mim_m3_1 W=\{cu\} L=\{cu\} MF=1 spiceprefix=X}
C {lab_pin.sym} 2500 -380 0 0 {name=l47 sig_type=std_logic lab=xb2}
C {lab_pin.sym} 2500 -320 0 0 {name=l48 sig_type=std_logic lab=b}
C {sky130_fd_pr/nfet_01v8.sym} 2050 -100 0 0 {name=MN2A
W=\{w2\}
L=0.15
nf=\{nf2\}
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
C {lab_pin.sym} 2070 -130 0 1 {name=l49 sig_type=std_logic lab=xa2}
C {lab_pin.sym} 2070 -70 0 1 {name=l50 sig_type=std_logic lab=b}
C {lab_pin.sym} 2030 -100 0 0 {name=l51 sig_type=std_logic lab=en2}
C {lab_pin.sym} 2070 -100 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2050 80 0 0 {name=MP2A
W=\{w2\}
L=0.35
nf=\{nf2\}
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
C {lab_pin.sym} 2070 50 0 1 {name=l53 sig_type=std_logic lab=b}
C {lab_pin.sym} 2070 110 0 1 {name=l54 sig_type=std_logic lab=xa2}
C {lab_pin.sym} 2030 80 0 0 {name=l55 sig_type=std_logic lab=en2_b}
C {lab_pin.sym} 2070 80 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2550 -100 0 0 {name=MN2B
W=\{w2\}
L=0.15
nf=\{nf2\}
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
C {lab_pin.sym} 2570 -130 0 1 {name=l57 sig_type=std_logic lab=xb2}
C {lab_pin.sym} 2570 -70 0 1 {name=l58 sig_type=std_logic lab=a}
C {lab_pin.sym} 2530 -100 0 0 {name=l59 sig_type=std_logic lab=en2}
C {lab_pin.sym} 2570 -100 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2550 80 0 0 {name=MP2B
W=\{w2\}
L=0.35
nf=\{nf2\}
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
C {lab_pin.sym} 2570 50 0 1 {name=l61 sig_type=std_logic lab=a}
C {lab_pin.sym} 2570 110 0 1 {name=l62 sig_type=std_logic lab=xb2}
C {lab_pin.sym} 2530 80 0 0 {name=l63 sig_type=std_logic lab=en2_b}
C {lab_pin.sym} 2570 80 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 -350 0 0 {name=C3A[7:0] model=cap_mim_m3_1 W=\{cu\} L=\{cu\} MF=1 spiceprefix=X}
C {lab_pin.sym} 3000 -380 0 0 {name=l65 sig_type=std_logic lab=xa3}
C {lab_pin.sym} 3000 -320 0 0 {name=l66 sig_type=std_logic lab=a}
T {bit 3, 8 devices a half} 3070 -370 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3500 -350 0 0 {name=C3B[7:0] model=cap_mim_m3_1 W=\{cu\} L=\{cu\} MF=1 spiceprefix=X}
C {lab_pin.sym} 3500 -380 0 0 {name=l67 sig_type=std_logic lab=xb3}
C {lab_pin.sym} 3500 -320 0 0 {name=l68 sig_type=std_logic lab=b}
C {sky130_fd_pr/nfet_01v8.sym} 3050 -100 0 0 {name=MN3A
W=\{w3\}
L=0.15
nf=\{nf3\}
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
C {lab_pin.sym} 3070 -130 0 1 {name=l69 sig_type=std_logic lab=xa3}
C {lab_pin.sym} 3070 -70 0 1 {name=l70 sig_type=std_logic lab=b}
C {lab_pin.sym} 3030 -100 0 0 {name=l71 sig_type=std_logic lab=en3}
C {lab_pin.sym} 3070 -100 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3050 80 0 0 {name=MP3A
W=\{w3\}
L=0.35
nf=\{nf3\}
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
C {lab_pin.sym} 3070 50 0 1 {name=l73 sig_type=std_logic lab=b}
C {lab_pin.sym} 3070 110 0 1 {name=l74 sig_type=std_logic lab=xa3}
C {lab_pin.sym} 3030 80 0 0 {name=l75 sig_type=std_logic lab=en3_b}
C {lab_pin.sym} 3070 80 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3550 -100 0 0 {name=MN3B
W=\{w3\}
L=0.15
nf=\{nf3\}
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
C {lab_pin.sym} 3570 -130 0 1 {name=l77 sig_type=std_logic lab=xb3}
C {lab_pin.sym} 3570 -70 0 1 {name=l78 sig_type=std_logic lab=a}
C {lab_pin.sym} 3530 -100 0 0 {name=l79 sig_type=std_logic lab=en3}
C {lab_pin.sym} 3570 -100 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3550 80 0 0 {name=MP3B
W=\{w3\}
L=0.35
nf=\{nf3\}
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
C {lab_pin.sym} 3570 50 0 1 {name=l81 sig_type=std_logic lab=a}
C {lab_pin.sym} 3570 110 0 1 {name=l82 sig_type=std_logic lab=xb3}
C {lab_pin.sym} 3530 80 0 0 {name=l83 sig_type=std_logic lab=en3_b}
C {lab_pin.sym} 3570 80 0 1 {name=l84 sig_type=std_logic lab=vdd}
T {SWITCH DRIVE} -200 300 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 420 0 0 {name=MPI0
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
C {lab_pin.sym} 20 390 0 1 {name=l85 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 450 0 1 {name=l86 sig_type=std_logic lab=en0_b}
C {lab_pin.sym} -20 420 0 0 {name=l87 sig_type=std_logic lab=tc1_0}
C {lab_pin.sym} 20 420 0 1 {name=l88 sig_type=std_logic lab=vdd}
T {static code, minimum size} 60 400 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 560 0 0 {name=MNI0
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
C {lab_pin.sym} 20 530 0 1 {name=l89 sig_type=std_logic lab=en0_b}
C {lab_pin.sym} 20 590 0 1 {name=l90 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 560 0 0 {name=l91 sig_type=std_logic lab=tc1_0}
C {lab_pin.sym} 20 560 0 1 {name=l92 sig_type=std_logic lab=vss}
T {standard Vt, no leakage path} 60 540 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 420 0 0 {name=MPB0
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
C {lab_pin.sym} 220 390 0 1 {name=l93 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 450 0 1 {name=l94 sig_type=std_logic lab=en0}
C {lab_pin.sym} 180 420 0 0 {name=l95 sig_type=std_logic lab=en0_b}
C {lab_pin.sym} 220 420 0 1 {name=l96 sig_type=std_logic lab=vdd}
T {buffer, pin sees one gate} 260 400 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 560 0 0 {name=MNB0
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
C {lab_pin.sym} 220 530 0 1 {name=l97 sig_type=std_logic lab=en0}
C {lab_pin.sym} 220 590 0 1 {name=l98 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 560 0 0 {name=l99 sig_type=std_logic lab=en0_b}
C {lab_pin.sym} 220 560 0 1 {name=l100 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 420 0 0 {name=MPI1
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
C {lab_pin.sym} 1020 390 0 1 {name=l101 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 450 0 1 {name=l102 sig_type=std_logic lab=en1_b}
C {lab_pin.sym} 980 420 0 0 {name=l103 sig_type=std_logic lab=tc1_1}
C {lab_pin.sym} 1020 420 0 1 {name=l104 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 560 0 0 {name=MNI1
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
C {lab_pin.sym} 1020 530 0 1 {name=l105 sig_type=std_logic lab=en1_b}
C {lab_pin.sym} 1020 590 0 1 {name=l106 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 560 0 0 {name=l107 sig_type=std_logic lab=tc1_1}
C {lab_pin.sym} 1020 560 0 1 {name=l108 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 420 0 0 {name=MPB1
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
C {lab_pin.sym} 1220 390 0 1 {name=l109 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 450 0 1 {name=l110 sig_type=std_logic lab=en1}
C {lab_pin.sym} 1180 420 0 0 {name=l111 sig_type=std_logic lab=en1_b}
C {lab_pin.sym} 1220 420 0 1 {name=l112 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 560 0 0 {name=MNB1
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
C {lab_pin.sym} 1220 530 0 1 {name=l113 sig_type=std_logic lab=en1}
C {lab_pin.sym} 1220 590 0 1 {name=l114 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 560 0 0 {name=l115 sig_type=std_logic lab=en1_b}
C {lab_pin.sym} 1220 560 0 1 {name=l116 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 420 0 0 {name=MPI2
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
C {lab_pin.sym} 2020 390 0 1 {name=l117 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 450 0 1 {name=l118 sig_type=std_logic lab=en2_b}
C {lab_pin.sym} 1980 420 0 0 {name=l119 sig_type=std_logic lab=tc1_2}
C {lab_pin.sym} 2020 420 0 1 {name=l120 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 560 0 0 {name=MNI2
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
C {lab_pin.sym} 2020 530 0 1 {name=l121 sig_type=std_logic lab=en2_b}
C {lab_pin.sym} 2020 590 0 1 {name=l122 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1980 560 0 0 {name=l123 sig_type=std_logic lab=tc1_2}
C {lab_pin.sym} 2020 560 0 1 {name=l124 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2200 420 0 0 {name=MPB2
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
C {lab_pin.sym} 2220 390 0 1 {name=l125 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2220 450 0 1 {name=l126 sig_type=std_logic lab=en2}
C {lab_pin.sym} 2180 420 0 0 {name=l127 sig_type=std_logic lab=en2_b}
C {lab_pin.sym} 2220 420 0 1 {name=l128 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2200 560 0 0 {name=MNB2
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
C {lab_pin.sym} 2220 530 0 1 {name=l129 sig_type=std_logic lab=en2}
C {lab_pin.sym} 2220 590 0 1 {name=l130 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2180 560 0 0 {name=l131 sig_type=std_logic lab=en2_b}
C {lab_pin.sym} 2220 560 0 1 {name=l132 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3000 420 0 0 {name=MPI3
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
C {lab_pin.sym} 3020 390 0 1 {name=l133 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3020 450 0 1 {name=l134 sig_type=std_logic lab=en3_b}
C {lab_pin.sym} 2980 420 0 0 {name=l135 sig_type=std_logic lab=tc1_3}
C {lab_pin.sym} 3020 420 0 1 {name=l136 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3000 560 0 0 {name=MNI3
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
C {lab_pin.sym} 3020 530 0 1 {name=l137 sig_type=std_logic lab=en3_b}
C {lab_pin.sym} 3020 590 0 1 {name=l138 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2980 560 0 0 {name=l139 sig_type=std_logic lab=tc1_3}
C {lab_pin.sym} 3020 560 0 1 {name=l140 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3200 420 0 0 {name=MPB3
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
C {lab_pin.sym} 3220 390 0 1 {name=l141 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3220 450 0 1 {name=l142 sig_type=std_logic lab=en3}
C {lab_pin.sym} 3180 420 0 0 {name=l143 sig_type=std_logic lab=en3_b}
C {lab_pin.sym} 3220 420 0 1 {name=l144 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3200 560 0 0 {name=MNB3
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
C {lab_pin.sym} 3220 530 0 1 {name=l145 sig_type=std_logic lab=en3}
C {lab_pin.sym} 3220 590 0 1 {name=l146 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3180 560 0 0 {name=l147 sig_type=std_logic lab=en3_b}
C {lab_pin.sym} 3220 560 0 1 {name=l148 sig_type=std_logic lab=vss}
