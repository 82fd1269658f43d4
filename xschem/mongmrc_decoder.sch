v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -900 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -860 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -820 0 0 {name=p3 lab=tcc_2}
C {ipin.sym} -600 -780 0 0 {name=p4 lab=tcc_1}
C {ipin.sym} -600 -740 0 0 {name=p5 lab=tcc_0}
C {opin.sym} -600 -700 0 0 {name=p6 lab=th1}
C {opin.sym} -600 -660 0 0 {name=p7 lab=th2}
C {opin.sym} -600 -620 0 0 {name=p8 lab=th3}
C {opin.sym} -600 -580 0 0 {name=p9 lab=th4}
C {opin.sym} -600 -540 0 0 {name=p10 lab=th5}
C {opin.sym} -600 -500 0 0 {name=p11 lab=th6}
C {opin.sym} -600 -460 0 0 {name=p12 lab=th7}
T {Line n is high when tcc is n or more. Every gate works on the inverted bits, so each line} -200 -1100 0 0 0.3 0.3 {}
T {is one inverting gate. L = 0.5 on every device: the decoder stays powered in power-down.} -200 -1060 0 0 0.3 0.3 {}
T {INPUT INVERTERS} -200 -800 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -650 0 0 {name=MPI0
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
C {lab_pin.sym} 20 -680 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -620 0 1 {name=l2 sig_type=std_logic lab=tb0}
C {lab_pin.sym} -20 -650 0 0 {name=l3 sig_type=std_logic lab=tcc_0}
C {lab_pin.sym} 20 -650 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {pin sees one gate} 60 -670 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -500 0 0 {name=MNI0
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
C {lab_pin.sym} 20 -530 0 1 {name=l5 sig_type=std_logic lab=tb0}
C {lab_pin.sym} 20 -470 0 1 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 -500 0 0 {name=l7 sig_type=std_logic lab=tcc_0}
C {lab_pin.sym} 20 -500 0 1 {name=l8 sig_type=std_logic lab=vss}
T {half the PMOS width} 60 -520 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -650 0 0 {name=MPI1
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
C {lab_pin.sym} 220 -680 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 -620 0 1 {name=l10 sig_type=std_logic lab=tb1}
C {lab_pin.sym} 180 -650 0 0 {name=l11 sig_type=std_logic lab=tcc_1}
C {lab_pin.sym} 220 -650 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 -500 0 0 {name=MNI1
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
C {lab_pin.sym} 220 -530 0 1 {name=l13 sig_type=std_logic lab=tb1}
C {lab_pin.sym} 220 -470 0 1 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 -500 0 0 {name=l15 sig_type=std_logic lab=tcc_1}
C {lab_pin.sym} 220 -500 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 -650 0 0 {name=MPI2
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
C {lab_pin.sym} 420 -680 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 -620 0 1 {name=l18 sig_type=std_logic lab=tb2}
C {lab_pin.sym} 380 -650 0 0 {name=l19 sig_type=std_logic lab=tcc_2}
C {lab_pin.sym} 420 -650 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 -500 0 0 {name=MNI2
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
C {lab_pin.sym} 420 -530 0 1 {name=l21 sig_type=std_logic lab=tb2}
C {lab_pin.sym} 420 -470 0 1 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 -500 0 0 {name=l23 sig_type=std_logic lab=tcc_2}
C {lab_pin.sym} 420 -500 0 1 {name=l24 sig_type=std_logic lab=vss}
T {LINES 1 TO 3} -200 -300 0 0 0.4 0.4 {}
T {th1 = NAND3 of the inverted bits, th2 = NAND2 of tb1 and tb2, th3 = OAI21 (tb2 with tb1 or tb0)} -200 -260 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -150 0 0 {name=MP1A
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
C {lab_pin.sym} 20 -180 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -120 0 1 {name=l26 sig_type=std_logic lab=th1}
C {lab_pin.sym} -20 -150 0 0 {name=l27 sig_type=std_logic lab=tb0}
C {lab_pin.sym} 20 -150 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 -150 0 0 {name=MP1B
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
C {lab_pin.sym} 220 -180 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 -120 0 1 {name=l30 sig_type=std_logic lab=th1}
C {lab_pin.sym} 180 -150 0 0 {name=l31 sig_type=std_logic lab=tb1}
C {lab_pin.sym} 220 -150 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 -150 0 0 {name=MP1C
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
C {lab_pin.sym} 420 -180 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 -120 0 1 {name=l34 sig_type=std_logic lab=th1}
C {lab_pin.sym} 380 -150 0 0 {name=l35 sig_type=std_logic lab=tb2}
C {lab_pin.sym} 420 -150 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN1A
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
C {lab_pin.sym} 20 -30 0 1 {name=l37 sig_type=std_logic lab=th1}
C {lab_pin.sym} 20 30 0 1 {name=l38 sig_type=std_logic lab=n1a}
C {lab_pin.sym} -20 0 0 0 {name=l39 sig_type=std_logic lab=tb2}
C {lab_pin.sym} 20 0 0 1 {name=l40 sig_type=std_logic lab=vss}
T {series stack, static, speed does not matter} 60 -20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=MN1B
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
C {lab_pin.sym} 20 120 0 1 {name=l41 sig_type=std_logic lab=n1a}
C {lab_pin.sym} 20 180 0 1 {name=l42 sig_type=std_logic lab=n1b}
C {lab_pin.sym} -20 150 0 0 {name=l43 sig_type=std_logic lab=tb1}
C {lab_pin.sym} 20 150 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MN1C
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
C {lab_pin.sym} 20 270 0 1 {name=l45 sig_type=std_logic lab=n1b}
C {lab_pin.sym} 20 330 0 1 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 300 0 0 {name=l47 sig_type=std_logic lab=tb0}
C {lab_pin.sym} 20 300 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 -150 0 0 {name=MP2A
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
C {lab_pin.sym} 820 -180 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 -120 0 1 {name=l50 sig_type=std_logic lab=th2}
C {lab_pin.sym} 780 -150 0 0 {name=l51 sig_type=std_logic lab=tb1}
C {lab_pin.sym} 820 -150 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -150 0 0 {name=MP2B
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
C {lab_pin.sym} 1020 -180 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 -120 0 1 {name=l54 sig_type=std_logic lab=th2}
C {lab_pin.sym} 980 -150 0 0 {name=l55 sig_type=std_logic lab=tb2}
C {lab_pin.sym} 1020 -150 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MN2A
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
C {lab_pin.sym} 820 -30 0 1 {name=l57 sig_type=std_logic lab=th2}
C {lab_pin.sym} 820 30 0 1 {name=l58 sig_type=std_logic lab=n2a}
C {lab_pin.sym} 780 0 0 0 {name=l59 sig_type=std_logic lab=tb2}
C {lab_pin.sym} 820 0 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 150 0 0 {name=MN2B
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
C {lab_pin.sym} 820 120 0 1 {name=l61 sig_type=std_logic lab=n2a}
C {lab_pin.sym} 820 180 0 1 {name=l62 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 150 0 0 {name=l63 sig_type=std_logic lab=tb1}
C {lab_pin.sym} 820 150 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -150 0 0 {name=MP3A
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
C {lab_pin.sym} 1420 -180 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 -120 0 1 {name=l66 sig_type=std_logic lab=th3}
C {lab_pin.sym} 1380 -150 0 0 {name=l67 sig_type=std_logic lab=tb2}
C {lab_pin.sym} 1420 -150 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -150 0 0 {name=MP3B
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
C {lab_pin.sym} 1620 -180 0 1 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 -120 0 1 {name=l70 sig_type=std_logic lab=p3a}
C {lab_pin.sym} 1580 -150 0 0 {name=l71 sig_type=std_logic lab=tb1}
C {lab_pin.sym} 1620 -150 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MP3C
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
C {lab_pin.sym} 1620 -30 0 1 {name=l73 sig_type=std_logic lab=p3a}
C {lab_pin.sym} 1620 30 0 1 {name=l74 sig_type=std_logic lab=th3}
C {lab_pin.sym} 1580 0 0 0 {name=l75 sig_type=std_logic lab=tb0}
C {lab_pin.sym} 1620 0 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 150 0 0 {name=MN3A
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
C {lab_pin.sym} 1420 120 0 1 {name=l77 sig_type=std_logic lab=th3}
C {lab_pin.sym} 1420 180 0 1 {name=l78 sig_type=std_logic lab=n3a}
C {lab_pin.sym} 1380 150 0 0 {name=l79 sig_type=std_logic lab=tb2}
C {lab_pin.sym} 1420 150 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 300 0 0 {name=MN3B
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
C {lab_pin.sym} 1420 270 0 1 {name=l81 sig_type=std_logic lab=n3a}
C {lab_pin.sym} 1420 330 0 1 {name=l82 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 300 0 0 {name=l83 sig_type=std_logic lab=tb1}
C {lab_pin.sym} 1420 300 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 300 0 0 {name=MN3C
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
C {lab_pin.sym} 1620 270 0 1 {name=l85 sig_type=std_logic lab=n3a}
C {lab_pin.sym} 1620 330 0 1 {name=l86 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 300 0 0 {name=l87 sig_type=std_logic lab=tb0}
C {lab_pin.sym} 1620 300 0 1 {name=l88 sig_type=std_logic lab=vss}
T {LINES 4 TO 7} -200 500 0 0 0.4 0.4 {}
T {th4 = inverter on tb2, th5 = AOI21 (tb2 or tb1 with tb0), th6 = NOR2 of tb1 and tb2, th7 = NOR3} -200 540 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 650 0 0 {name=MP4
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
C {lab_pin.sym} 20 620 0 1 {name=l89 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 680 0 1 {name=l90 sig_type=std_logic lab=th4}
C {lab_pin.sym} -20 650 0 0 {name=l91 sig_type=std_logic lab=tb2}
C {lab_pin.sym} 20 650 0 1 {name=l92 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MN4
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
C {lab_pin.sym} 20 770 0 1 {name=l93 sig_type=std_logic lab=th4}
C {lab_pin.sym} 20 830 0 1 {name=l94 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 800 0 0 {name=l95 sig_type=std_logic lab=tb2}
C {lab_pin.sym} 20 800 0 1 {name=l96 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 650 0 0 {name=MP5A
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
C {lab_pin.sym} 420 620 0 1 {name=l97 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 680 0 1 {name=l98 sig_type=std_logic lab=p5a}
C {lab_pin.sym} 380 650 0 0 {name=l99 sig_type=std_logic lab=tb2}
C {lab_pin.sym} 420 650 0 1 {name=l100 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 800 0 0 {name=MP5B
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
C {lab_pin.sym} 420 770 0 1 {name=l101 sig_type=std_logic lab=p5a}
C {lab_pin.sym} 420 830 0 1 {name=l102 sig_type=std_logic lab=th5}
C {lab_pin.sym} 380 800 0 0 {name=l103 sig_type=std_logic lab=tb1}
C {lab_pin.sym} 420 800 0 1 {name=l104 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 800 0 0 {name=MP5C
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
C {lab_pin.sym} 620 770 0 1 {name=l105 sig_type=std_logic lab=p5a}
C {lab_pin.sym} 620 830 0 1 {name=l106 sig_type=std_logic lab=th5}
C {lab_pin.sym} 580 800 0 0 {name=l107 sig_type=std_logic lab=tb0}
C {lab_pin.sym} 620 800 0 1 {name=l108 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 950 0 0 {name=MN5A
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
C {lab_pin.sym} 420 920 0 1 {name=l109 sig_type=std_logic lab=th5}
C {lab_pin.sym} 420 980 0 1 {name=l110 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 950 0 0 {name=l111 sig_type=std_logic lab=tb2}
C {lab_pin.sym} 420 950 0 1 {name=l112 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 950 0 0 {name=MN5B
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
C {lab_pin.sym} 620 920 0 1 {name=l113 sig_type=std_logic lab=th5}
C {lab_pin.sym} 620 980 0 1 {name=l114 sig_type=std_logic lab=n5a}
C {lab_pin.sym} 580 950 0 0 {name=l115 sig_type=std_logic lab=tb1}
C {lab_pin.sym} 620 950 0 1 {name=l116 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 1100 0 0 {name=MN5C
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
C {lab_pin.sym} 620 1070 0 1 {name=l117 sig_type=std_logic lab=n5a}
C {lab_pin.sym} 620 1130 0 1 {name=l118 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 1100 0 0 {name=l119 sig_type=std_logic lab=tb0}
C {lab_pin.sym} 620 1100 0 1 {name=l120 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 650 0 0 {name=MP6A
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
C {lab_pin.sym} 1020 620 0 1 {name=l121 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 680 0 1 {name=l122 sig_type=std_logic lab=p6a}
C {lab_pin.sym} 980 650 0 0 {name=l123 sig_type=std_logic lab=tb2}
C {lab_pin.sym} 1020 650 0 1 {name=l124 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 800 0 0 {name=MP6B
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
C {lab_pin.sym} 1020 770 0 1 {name=l125 sig_type=std_logic lab=p6a}
C {lab_pin.sym} 1020 830 0 1 {name=l126 sig_type=std_logic lab=th6}
C {lab_pin.sym} 980 800 0 0 {name=l127 sig_type=std_logic lab=tb1}
C {lab_pin.sym} 1020 800 0 1 {name=l128 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 950 0 0 {name=MN6A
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
C {lab_pin.sym} 1020 920 0 1 {name=l129 sig_type=std_logic lab=th6}
C {lab_pin.sym} 1020 980 0 1 {name=l130 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 950 0 0 {name=l131 sig_type=std_logic lab=tb1}
C {lab_pin.sym} 1020 950 0 1 {name=l132 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 950 0 0 {name=MN6B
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
C {lab_pin.sym} 1220 920 0 1 {name=l133 sig_type=std_logic lab=th6}
C {lab_pin.sym} 1220 980 0 1 {name=l134 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 950 0 0 {name=l135 sig_type=std_logic lab=tb2}
C {lab_pin.sym} 1220 950 0 1 {name=l136 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 650 0 0 {name=MP7A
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
C {lab_pin.sym} 1520 620 0 1 {name=l137 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 680 0 1 {name=l138 sig_type=std_logic lab=p7a}
C {lab_pin.sym} 1480 650 0 0 {name=l139 sig_type=std_logic lab=tb2}
C {lab_pin.sym} 1520 650 0 1 {name=l140 sig_type=std_logic lab=vdd}
T {three in series, static} 1560 630 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 800 0 0 {name=MP7B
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
C {lab_pin.sym} 1520 770 0 1 {name=l141 sig_type=std_logic lab=p7a}
C {lab_pin.sym} 1520 830 0 1 {name=l142 sig_type=std_logic lab=p7b}
C {lab_pin.sym} 1480 800 0 0 {name=l143 sig_type=std_logic lab=tb1}
C {lab_pin.sym} 1520 800 0 1 {name=l144 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1500 950 0 0 {name=MP7C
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
C {lab_pin.sym} 1520 920 0 1 {name=l145 sig_type=std_logic lab=p7b}
C {lab_pin.sym} 1520 980 0 1 {name=l146 sig_type=std_logic lab=th7}
C {lab_pin.sym} 1480 950 0 0 {name=l147 sig_type=std_logic lab=tb0}
C {lab_pin.sym} 1520 950 0 1 {name=l148 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1100 0 0 {name=MN7A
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
C {lab_pin.sym} 1520 1070 0 1 {name=l149 sig_type=std_logic lab=th7}
C {lab_pin.sym} 1520 1130 0 1 {name=l150 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 1100 0 0 {name=l151 sig_type=std_logic lab=tb0}
C {lab_pin.sym} 1520 1100 0 1 {name=l152 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1100 0 0 {name=MN7B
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
C {lab_pin.sym} 1720 1070 0 1 {name=l153 sig_type=std_logic lab=th7}
C {lab_pin.sym} 1720 1130 0 1 {name=l154 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1680 1100 0 0 {name=l155 sig_type=std_logic lab=tb1}
C {lab_pin.sym} 1720 1100 0 1 {name=l156 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1900 1100 0 0 {name=MN7C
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
C {lab_pin.sym} 1920 1070 0 1 {name=l157 sig_type=std_logic lab=th7}
C {lab_pin.sym} 1920 1130 0 1 {name=l158 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1880 1100 0 0 {name=l159 sig_type=std_logic lab=tb2}
C {lab_pin.sym} 1920 1100 0 1 {name=l160 sig_type=std_logic lab=vss}
