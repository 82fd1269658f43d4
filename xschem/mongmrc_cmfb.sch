v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -240 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 -280 0 0 {name=p3 lab=outp}
C {ipin.sym} -200 -320 0 0 {name=p4 lab=outn}
C {ipin.sym} -200 -360 0 0 {name=p5 lab=vcm}
C {ipin.sym} -200 -400 0 0 {name=p6 lab=nbias}
C {opin.sym} -200 -440 0 0 {name=p7 lab=cmo}
T {OUTPUT AVERAGE} 140 -210 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 200 -310 0 0 {name=R1
W=0.69
L=424
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 -340 0 0 {name=l1 lab=outp}
C {lab_pin.sym} 200 -280 0 0 {name=l2 lab=avg}
C {lab_pin.sym} 180 -310 0 0 {name=l3 lab=vss}
T {200k sense, loads the output 2 to 4%} 140 -265 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 520 -310 0 0 {name=R2
W=0.69
L=424
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 520 -340 0 0 {name=l4 lab=outn}
C {lab_pin.sym} 520 -280 0 0 {name=l5 lab=avg}
C {lab_pin.sym} 500 -310 0 0 {name=l6 lab=vss}
T {200k sense} 460 -265 0 0 0.2 0.2 {}
T {ERROR AMPLIFIER} 140 -540 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -640 0 0 {name=M1
L=1
W=20
nf=2
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 220 -670 0 1 {name=l7 lab=cmo}
C {lab_pin.sym} 180 -640 0 0 {name=l8 lab=avg}
C {lab_pin.sym} 220 -610 0 1 {name=l9 lab=tail}
C {lab_pin.sym} 220 -640 0 1 {name=l10 lab=vss}
T {lvt for headroom at vcm 0.81 V} 140 -595 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 -640 0 0 {name=M2
L=1
W=20
nf=2
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 540 -670 0 1 {name=l11 lab=cmx}
C {lab_pin.sym} 500 -640 0 0 {name=l12 lab=vcm}
C {lab_pin.sym} 540 -610 0 1 {name=l13 lab=tail}
C {lab_pin.sym} 540 -640 0 1 {name=l14 lab=vss}
T {matches M1} 460 -595 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 -640 0 0 {name=M3
L=1
W=40
nf=4
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 860 -670 0 1 {name=l15 lab=tail}
C {lab_pin.sym} 820 -640 0 0 {name=l16 lab=nbias}
C {lab_pin.sym} 860 -610 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 860 -640 0 1 {name=l18 lab=vss}
T {2 x ib1 = 20 uA} 780 -595 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1480 -640 0 0 {name=M4
L=1
W=20
nf=2
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1500 -610 0 1 {name=l21 lab=cmo}
C {lab_pin.sym} 1460 -640 0 0 {name=l22 lab=cmo}
C {lab_pin.sym} 1500 -670 0 1 {name=l23 lab=src1}
C {lab_pin.sym} 1500 -640 0 1 {name=l24 lab=vdd}
T {1/8 of a stage-1 load} 1420 -595 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 -640 0 0 {name=R3
W=1.41
L=113.6
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1800 -670 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 1800 -610 0 0 {name=l26 lab=src1}
C {lab_pin.sym} 1780 -640 0 0 {name=l27 lab=vss}
T {8 x load degeneration} 1740 -595 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -860 0 0 {name=M5
L=1
W=20
nf=2
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 220 -830 0 1 {name=l28 lab=cmx}
C {lab_pin.sym} 180 -860 0 0 {name=l29 lab=cmx}
C {lab_pin.sym} 220 -890 0 1 {name=l30 lab=src2}
C {lab_pin.sym} 220 -860 0 1 {name=l31 lab=vdd}
T {matches M4} 140 -815 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 520 -860 0 0 {name=R4
W=1.41
L=113.6
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 520 -890 0 0 {name=l32 lab=vdd}
C {lab_pin.sym} 520 -830 0 0 {name=l33 lab=src2}
C {lab_pin.sym} 500 -860 0 0 {name=l34 lab=vss}
T {matches R3} 460 -815 0 0 0.2 0.2 {}
