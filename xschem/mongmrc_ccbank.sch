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
C {ipin.sym} -600 -740 0 0 {name=p5 lab=th1}
C {ipin.sym} -600 -700 0 0 {name=p6 lab=th2}
C {ipin.sym} -600 -660 0 0 {name=p7 lab=th3}
C {ipin.sym} -600 -620 0 0 {name=p8 lab=th4}
C {ipin.sym} -600 -580 0 0 {name=p9 lab=th5}
C {ipin.sym} -600 -540 0 0 {name=p10 lab=th6}
C {ipin.sym} -600 -500 0 0 {name=p11 lab=th7}
T {Cc(n) = Cc(0) * r^n: unit n is Cc(0) * r^(n-1) * (r-1), so every code step is the same ratio.} -200 -1150 0 0 0.3 0.3 {}
T {Device sides (cf, u1 to u7) and switch widths (w1 to w7, nf1 to nf7) are the section's parameters.} -200 -1110 0 0 0.3 0.3 {}
T {FIXED PART} -200 -1000 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -800 0 0 {name=CF[41:0] model=cap_mim_m3_1 W=\{cf\} L=\{cf\} MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -830 0 0 {name=l1 sig_type=std_logic lab=m}
C {lab_pin.sym} 0 -770 0 0 {name=l2 sig_type=std_logic lab=o}
T {Cc(0), 42 devices so that section 2 fits at 30 um a side, bottom plate on o} 70 -820 0 0 0.25 0.25 {}
T {UNITS, SWITCHED ON THE MILLER SIDE} -200 -500 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -350 0 0 {name=CU1[3:0] model=cap_mim_m3_1 W=\{u1\} L=\{u1\} MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -380 0 0 {name=l3 sig_type=std_logic lab=x1}
C {lab_pin.sym} 0 -320 0 0 {name=l4 sig_type=std_logic lab=o}
T {unit 1, 4 devices} 70 -370 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 50 -100 0 0 {name=MN1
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
C {lab_pin.sym} 70 -130 0 1 {name=l5 sig_type=std_logic lab=x1}
C {lab_pin.sym} 70 -70 0 1 {name=l6 sig_type=std_logic lab=m}
C {lab_pin.sym} 30 -100 0 0 {name=l7 sig_type=std_logic lab=th1}
C {lab_pin.sym} 70 -100 0 1 {name=l8 sig_type=std_logic lab=vss}
T {Ron*C of the unit near 6.5 ns at ss_cold} 110 -120 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 50 80 0 0 {name=MP1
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
C {lab_pin.sym} 70 50 0 1 {name=l9 sig_type=std_logic lab=m}
C {lab_pin.sym} 70 110 0 1 {name=l10 sig_type=std_logic lab=x1}
C {lab_pin.sym} 30 80 0 0 {name=l11 sig_type=std_logic lab=th1_b}
C {lab_pin.sym} 70 80 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {lvt, most of the drive at the m level} 110 60 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -350 0 0 {name=CU2[3:0] model=cap_mim_m3_1 W=\{u2\} L=\{u2\} MF=1 spiceprefix=X}
C {lab_pin.sym} 700 -380 0 0 {name=l13 sig_type=std_logic lab=x2}
C {lab_pin.sym} 700 -320 0 0 {name=l14 sig_type=std_logic lab=o}
T {unit 2, 4 devices} 770 -370 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 750 -100 0 0 {name=MN2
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
C {lab_pin.sym} 770 -130 0 1 {name=l15 sig_type=std_logic lab=x2}
C {lab_pin.sym} 770 -70 0 1 {name=l16 sig_type=std_logic lab=m}
C {lab_pin.sym} 730 -100 0 0 {name=l17 sig_type=std_logic lab=th2}
C {lab_pin.sym} 770 -100 0 1 {name=l18 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 750 80 0 0 {name=MP2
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
C {lab_pin.sym} 770 50 0 1 {name=l19 sig_type=std_logic lab=m}
C {lab_pin.sym} 770 110 0 1 {name=l20 sig_type=std_logic lab=x2}
C {lab_pin.sym} 730 80 0 0 {name=l21 sig_type=std_logic lab=th2_b}
C {lab_pin.sym} 770 80 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 -350 0 0 {name=CU3[3:0] model=cap_mim_m3_1 W=\{u3\} L=\{u3\} MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 -380 0 0 {name=l23 sig_type=std_logic lab=x3}
C {lab_pin.sym} 1400 -320 0 0 {name=l24 sig_type=std_logic lab=o}
T {unit 3, 4 devices} 1470 -370 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1450 -100 0 0 {name=MN3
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
C {lab_pin.sym} 1470 -130 0 1 {name=l25 sig_type=std_logic lab=x3}
C {lab_pin.sym} 1470 -70 0 1 {name=l26 sig_type=std_logic lab=m}
C {lab_pin.sym} 1430 -100 0 0 {name=l27 sig_type=std_logic lab=th3}
C {lab_pin.sym} 1470 -100 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1450 80 0 0 {name=MP3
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
C {lab_pin.sym} 1470 50 0 1 {name=l29 sig_type=std_logic lab=m}
C {lab_pin.sym} 1470 110 0 1 {name=l30 sig_type=std_logic lab=x3}
C {lab_pin.sym} 1430 80 0 0 {name=l31 sig_type=std_logic lab=th3_b}
C {lab_pin.sym} 1470 80 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 -350 0 0 {name=CU4[3:0] model=cap_mim_m3_1 W=\{u4\} L=\{u4\} MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 -380 0 0 {name=l33 sig_type=std_logic lab=x4}
C {lab_pin.sym} 2100 -320 0 0 {name=l34 sig_type=std_logic lab=o}
T {unit 4, 4 devices} 2170 -370 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2150 -100 0 0 {name=MN4
W=\{w4\}
L=0.15
nf=\{nf4\}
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
C {lab_pin.sym} 2170 -130 0 1 {name=l35 sig_type=std_logic lab=x4}
C {lab_pin.sym} 2170 -70 0 1 {name=l36 sig_type=std_logic lab=m}
C {lab_pin.sym} 2130 -100 0 0 {name=l37 sig_type=std_logic lab=th4}
C {lab_pin.sym} 2170 -100 0 1 {name=l38 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2150 80 0 0 {name=MP4
W=\{w4\}
L=0.35
nf=\{nf4\}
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
C {lab_pin.sym} 2170 50 0 1 {name=l39 sig_type=std_logic lab=m}
C {lab_pin.sym} 2170 110 0 1 {name=l40 sig_type=std_logic lab=x4}
C {lab_pin.sym} 2130 80 0 0 {name=l41 sig_type=std_logic lab=th4_b}
C {lab_pin.sym} 2170 80 0 1 {name=l42 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 -350 0 0 {name=CU5[3:0] model=cap_mim_m3_1 W=\{u5\} L=\{u5\} MF=1 spiceprefix=X}
C {lab_pin.sym} 2800 -380 0 0 {name=l43 sig_type=std_logic lab=x5}
C {lab_pin.sym} 2800 -320 0 0 {name=l44 sig_type=std_logic lab=o}
T {unit 5, 4 devices} 2870 -370 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2850 -100 0 0 {name=MN5
W=\{w5\}
L=0.15
nf=\{nf5\}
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
C {lab_pin.sym} 2870 -130 0 1 {name=l45 sig_type=std_logic lab=x5}
C {lab_pin.sym} 2870 -70 0 1 {name=l46 sig_type=std_logic lab=m}
C {lab_pin.sym} 2830 -100 0 0 {name=l47 sig_type=std_logic lab=th5}
C {lab_pin.sym} 2870 -100 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2850 80 0 0 {name=MP5
W=\{w5\}
L=0.35
nf=\{nf5\}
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
C {lab_pin.sym} 2870 50 0 1 {name=l49 sig_type=std_logic lab=m}
C {lab_pin.sym} 2870 110 0 1 {name=l50 sig_type=std_logic lab=x5}
C {lab_pin.sym} 2830 80 0 0 {name=l51 sig_type=std_logic lab=th5_b}
C {lab_pin.sym} 2870 80 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3500 -350 0 0 {name=CU6[4:0] model=cap_mim_m3_1 W=\{u6\} L=\{u6\} MF=1 spiceprefix=X}
C {lab_pin.sym} 3500 -380 0 0 {name=l53 sig_type=std_logic lab=x6}
C {lab_pin.sym} 3500 -320 0 0 {name=l54 sig_type=std_logic lab=o}
T {unit 6, 5 devices} 3570 -370 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3550 -100 0 0 {name=MN6
W=\{w6\}
L=0.15
nf=\{nf6\}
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
C {lab_pin.sym} 3570 -130 0 1 {name=l55 sig_type=std_logic lab=x6}
C {lab_pin.sym} 3570 -70 0 1 {name=l56 sig_type=std_logic lab=m}
C {lab_pin.sym} 3530 -100 0 0 {name=l57 sig_type=std_logic lab=th6}
C {lab_pin.sym} 3570 -100 0 1 {name=l58 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3550 80 0 0 {name=MP6
W=\{w6\}
L=0.35
nf=\{nf6\}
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
C {lab_pin.sym} 3570 50 0 1 {name=l59 sig_type=std_logic lab=m}
C {lab_pin.sym} 3570 110 0 1 {name=l60 sig_type=std_logic lab=x6}
C {lab_pin.sym} 3530 80 0 0 {name=l61 sig_type=std_logic lab=th6_b}
C {lab_pin.sym} 3570 80 0 1 {name=l62 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4200 -350 0 0 {name=CU7[4:0] model=cap_mim_m3_1 W=\{u7\} L=\{u7\} MF=1 spiceprefix=X}
C {lab_pin.sym} 4200 -380 0 0 {name=l63 sig_type=std_logic lab=x7}
C {lab_pin.sym} 4200 -320 0 0 {name=l64 sig_type=std_logic lab=o}
T {unit 7, 5 devices} 4270 -370 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 4250 -100 0 0 {name=MN7
W=\{w7\}
L=0.15
nf=\{nf7\}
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
C {lab_pin.sym} 4270 -130 0 1 {name=l65 sig_type=std_logic lab=x7}
C {lab_pin.sym} 4270 -70 0 1 {name=l66 sig_type=std_logic lab=m}
C {lab_pin.sym} 4230 -100 0 0 {name=l67 sig_type=std_logic lab=th7}
C {lab_pin.sym} 4270 -100 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4250 80 0 0 {name=MP7
W=\{w7\}
L=0.35
nf=\{nf7\}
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
C {lab_pin.sym} 4270 50 0 1 {name=l69 sig_type=std_logic lab=m}
C {lab_pin.sym} 4270 110 0 1 {name=l70 sig_type=std_logic lab=x7}
C {lab_pin.sym} 4230 80 0 0 {name=l71 sig_type=std_logic lab=th7_b}
C {lab_pin.sym} 4270 80 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {LOCAL INVERTERS} -200 300 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 420 0 0 {name=MPI1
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
C {lab_pin.sym} 20 390 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 450 0 1 {name=l74 sig_type=std_logic lab=th1_b}
C {lab_pin.sym} -20 420 0 0 {name=l75 sig_type=std_logic lab=th1}
C {lab_pin.sym} 20 420 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {static line, minimum size} 60 400 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 560 0 0 {name=MNI1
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
C {lab_pin.sym} 20 530 0 1 {name=l77 sig_type=std_logic lab=th1_b}
C {lab_pin.sym} 20 590 0 1 {name=l78 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 560 0 0 {name=l79 sig_type=std_logic lab=th1}
C {lab_pin.sym} 20 560 0 1 {name=l80 sig_type=std_logic lab=vss}
T {standard Vt, no leakage path} 60 540 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 420 0 0 {name=MPI2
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
C {lab_pin.sym} 720 390 0 1 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 450 0 1 {name=l82 sig_type=std_logic lab=th2_b}
C {lab_pin.sym} 680 420 0 0 {name=l83 sig_type=std_logic lab=th2}
C {lab_pin.sym} 720 420 0 1 {name=l84 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 560 0 0 {name=MNI2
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
C {lab_pin.sym} 720 530 0 1 {name=l85 sig_type=std_logic lab=th2_b}
C {lab_pin.sym} 720 590 0 1 {name=l86 sig_type=std_logic lab=vss}
C {lab_pin.sym} 680 560 0 0 {name=l87 sig_type=std_logic lab=th2}
C {lab_pin.sym} 720 560 0 1 {name=l88 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 420 0 0 {name=MPI3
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
C {lab_pin.sym} 1420 390 0 1 {name=l89 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 450 0 1 {name=l90 sig_type=std_logic lab=th3_b}
C {lab_pin.sym} 1380 420 0 0 {name=l91 sig_type=std_logic lab=th3}
C {lab_pin.sym} 1420 420 0 1 {name=l92 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 560 0 0 {name=MNI3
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
C {lab_pin.sym} 1420 530 0 1 {name=l93 sig_type=std_logic lab=th3_b}
C {lab_pin.sym} 1420 590 0 1 {name=l94 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 560 0 0 {name=l95 sig_type=std_logic lab=th3}
C {lab_pin.sym} 1420 560 0 1 {name=l96 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2100 420 0 0 {name=MPI4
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
C {lab_pin.sym} 2120 390 0 1 {name=l97 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 450 0 1 {name=l98 sig_type=std_logic lab=th4_b}
C {lab_pin.sym} 2080 420 0 0 {name=l99 sig_type=std_logic lab=th4}
C {lab_pin.sym} 2120 420 0 1 {name=l100 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2100 560 0 0 {name=MNI4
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
C {lab_pin.sym} 2120 530 0 1 {name=l101 sig_type=std_logic lab=th4_b}
C {lab_pin.sym} 2120 590 0 1 {name=l102 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2080 560 0 0 {name=l103 sig_type=std_logic lab=th4}
C {lab_pin.sym} 2120 560 0 1 {name=l104 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2800 420 0 0 {name=MPI5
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
C {lab_pin.sym} 2820 390 0 1 {name=l105 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2820 450 0 1 {name=l106 sig_type=std_logic lab=th5_b}
C {lab_pin.sym} 2780 420 0 0 {name=l107 sig_type=std_logic lab=th5}
C {lab_pin.sym} 2820 420 0 1 {name=l108 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2800 560 0 0 {name=MNI5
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
C {lab_pin.sym} 2820 530 0 1 {name=l109 sig_type=std_logic lab=th5_b}
C {lab_pin.sym} 2820 590 0 1 {name=l110 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2780 560 0 0 {name=l111 sig_type=std_logic lab=th5}
C {lab_pin.sym} 2820 560 0 1 {name=l112 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3500 420 0 0 {name=MPI6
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
C {lab_pin.sym} 3520 390 0 1 {name=l113 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3520 450 0 1 {name=l114 sig_type=std_logic lab=th6_b}
C {lab_pin.sym} 3480 420 0 0 {name=l115 sig_type=std_logic lab=th6}
C {lab_pin.sym} 3520 420 0 1 {name=l116 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3500 560 0 0 {name=MNI6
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
C {lab_pin.sym} 3520 530 0 1 {name=l117 sig_type=std_logic lab=th6_b}
C {lab_pin.sym} 3520 590 0 1 {name=l118 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3480 560 0 0 {name=l119 sig_type=std_logic lab=th6}
C {lab_pin.sym} 3520 560 0 1 {name=l120 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4200 420 0 0 {name=MPI7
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
C {lab_pin.sym} 4220 390 0 1 {name=l121 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4220 450 0 1 {name=l122 sig_type=std_logic lab=th7_b}
C {lab_pin.sym} 4180 420 0 0 {name=l123 sig_type=std_logic lab=th7}
C {lab_pin.sym} 4220 420 0 1 {name=l124 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4200 560 0 0 {name=MNI7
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
C {lab_pin.sym} 4220 530 0 1 {name=l125 sig_type=std_logic lab=th7_b}
C {lab_pin.sym} 4220 590 0 1 {name=l126 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4180 560 0 0 {name=l127 sig_type=std_logic lab=th7}
C {lab_pin.sym} 4220 560 0 1 {name=l128 sig_type=std_logic lab=vss}
