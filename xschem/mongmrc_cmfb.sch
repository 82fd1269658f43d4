v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {OUTPUT AVERAGE} -300 -820 0 0 0.40 0.40 {}
T {ERROR AMPLIFIER} 260 -820 0 0 0.40 0.40 {}
C {iopin.sym} -340 -700 0 1 {name=p1 lab=vdd}
C {iopin.sym} -340 0 0 1 {name=p2 lab=vss}
C {ipin.sym} -340 -460 0 0 {name=p3 lab=outp}
C {ipin.sym} -340 -520 0 0 {name=p4 lab=outn}
C {ipin.sym} 660 -300 2 0 {name=p5 lab=vcm}
C {ipin.sym} -340 -150 0 0 {name=p6 lab=nbias}
C {opin.sym} 160 -440 2 0 {name=p7 lab=cmo}
N -340 -700 660 -700 {lab=vdd}
N -340 0 660 0 {lab=vss}
C {sky130_fd_pr/res_high_po.sym} -200 -400 0 0 {name=R1
W=0.69
L=424
model=res_high_po
spiceprefix=X
mult=1}
T {200k sense, loads the output 2 to 4%} -320 -600 0 0 0.20 0.20 {}
C {sky130_fd_pr/res_high_po.sym} -80 -400 0 0 {name=R2
W=0.69
L=424
model=res_high_po
spiceprefix=X
mult=1}
T {200k sense} -60 -440 0 0 0.20 0.20 {}
N -340 -460 -200 -460 {lab=outp}
N -200 -460 -200 -430 {lab=outp}
N -340 -520 -80 -520 {lab=outn}
N -80 -520 -80 -430 {lab=outn}
N -200 -370 -200 -340 {lab=avg}
N -80 -370 -80 -340 {lab=avg}
N -200 -340 240 -340 {lab=avg}
N 240 -340 240 -300 {lab=avg}
N 240 -300 280 -300 {lab=avg}
C {lab_pin.sym} -220 -400 0 0 {name=l1 lab=vss}
C {lab_pin.sym} -100 -400 0 0 {name=l2 lab=vss}
C {lab_wire.sym} 60 -340 0 0 {name=l3 sig_type=std_logic lab=avg}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -300 0 0 {name=M1
L=1
W=20
nf=2
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
T {lvt for headroom at vcm 0.81 V} 100 -260 0 1 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -300 0 1 {name=M2
L=1
W=60
nf=6
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
T {3 x M1: the sense side carries a quarter of the tail,
so the loads reach 4 x their working current on slew} 540 -260 0 0 0.20 0.20 {}
N 520 -300 660 -300 {lab=vcm}
N 320 -270 320 -180 {lab=tailp}
N 480 -270 480 -180 {lab=tailn}
C {lab_pin.sym} 320 -300 0 1 {name=l4 lab=vss}
C {lab_pin.sym} 480 -300 0 0 {name=l5 lab=vss}
C {lab_wire.sym} 320 -250 0 0 {name=l6 sig_type=std_logic lab=tailp}
C {lab_wire.sym} 480 -250 0 1 {name=l15 sig_type=std_logic lab=tailn}
C {sky130_fd_pr/res_high_po.sym} 400 -225 3 0 {name=R5
W=1.41
L=24
model=res_high_po
spiceprefix=X
mult=1}
T {5.5k degeneration, common-mode crossing
below the cmo pole} 540 -215 0 0 0.20 0.20 {}
N 320 -225 370 -225 {lab=tailp}
N 430 -225 480 -225 {lab=tailn}
C {lab_pin.sym} 400 -205 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 -150 0 0 {name=M3
L=1
W=40
nf=4
mult=1
model=nfet_01v8
spiceprefix=X}
T {1 x ib1 = 10 uA} 100 -110 0 1 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -150 0 1 {name=M6
L=1
W=120
nf=12
mult=1
model=nfet_01v8
spiceprefix=X}
T {3 x ib1 = 30 uA} 540 -110 0 0 0.20 0.20 {}
N 320 -120 320 0 {lab=vss}
N 480 -120 480 0 {lab=vss}
N -340 -150 280 -150 {lab=nbias}
C {lab_pin.sym} 520 -150 0 1 {name=l17 lab=nbias}
C {lab_pin.sym} 320 -150 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 480 -150 0 0 {name=l18 lab=vss}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -500 0 0 {name=M4
L=1
W=40
nf=4
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
T {1/4 of a stage-1 load} 100 -560 0 1 0.20 0.20 {}
C {sky130_fd_pr/res_high_po.sym} 320 -600 0 0 {name=R3
W=1.41
L=56.8
model=res_high_po
spiceprefix=X
mult=1}
T {4 x load degeneration} 100 -620 0 1 0.20 0.20 {}
N 320 -630 320 -700 {lab=vdd}
N 320 -570 320 -530 {lab=src1}
N 320 -470 320 -330 {lab=cmo}
N 280 -500 260 -500 {lab=cmo}
N 260 -500 260 -440 {lab=cmo}
N 160 -440 320 -440 {lab=cmo}
C {lab_pin.sym} 300 -600 0 0 {name=l8 lab=vss}
C {lab_pin.sym} 320 -500 0 1 {name=l9 lab=vdd}
C {lab_wire.sym} 320 -550 0 1 {name=l10 sig_type=std_logic lab=src1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -500 0 1 {name=M5
L=1
W=120
nf=12
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
T {3 x M4} 540 -560 0 0 0.20 0.20 {}
C {sky130_fd_pr/res_high_po.sym} 480 -600 0 0 {name=R4
W=1.41
L=18.9
model=res_high_po
spiceprefix=X
mult=1}
T {R3 / 3} 540 -620 0 0 0.20 0.20 {}
N 480 -630 480 -700 {lab=vdd}
N 480 -570 480 -530 {lab=src2}
N 480 -470 480 -330 {lab=cmx}
N 520 -500 540 -500 {lab=cmx}
N 540 -500 540 -440 {lab=cmx}
N 540 -440 480 -440 {lab=cmx}
C {lab_pin.sym} 460 -600 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 480 -500 0 0 {name=l12 lab=vdd}
C {lab_wire.sym} 480 -550 0 0 {name=l13 sig_type=std_logic lab=src2}
C {lab_wire.sym} 480 -400 0 0 {name=l14 sig_type=std_logic lab=cmx}
