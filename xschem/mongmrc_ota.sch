v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {STAGE 1 AND STAGE 2} 0 -1560 0 0 0.40 0.40 {}
T {COMMON-MODE FEEDBACK} 2100 -1560 0 0 0.40 0.40 {}
T {POWER DOWN} 2100 -860 0 0 0.40 0.40 {}
T {CLAMP} 2100 -500 0 0 0.40 0.40 {}
T {In power-down each stage-2 gate is tied to its own output, not to vdd, and the header alone holds stage 2 off.
Cc then keeps close to its working charge, so release kicks the outputs up a little instead of down by a volt.} 2100 -820 0 0 0.20 0.20 {}
C {iopin.sym} -100 -1400 0 1 {name=p1 lab=vdd}
C {iopin.sym} -100 0 0 1 {name=p2 lab=vss}
C {ipin.sym} 600 -350 0 0 {name=p3 lab=inp}
C {ipin.sym} 1400 -350 2 0 {name=p4 lab=inn}
C {opin.sym} 200 -500 2 0 {name=p5 lab=outp}
C {opin.sym} 1800 -500 0 0 {name=p6 lab=outn}
C {iopin.sym} 700 -480 1 0 {name=p7 lab=mp}
C {iopin.sym} 1300 -480 1 0 {name=p8 lab=mn}
C {ipin.sym} 2040 -1010 0 0 {name=p9 lab=vcm}
C {ipin.sym} 600 -220 0 0 {name=p10 lab=ib1}
C {ipin.sym} 0 -220 0 0 {name=p11 lab=ib2}
C {ipin.sym} 2100 -630 0 0 {name=p12 lab=pd}
C {ipin.sym} 2100 -280 0 0 {name=p13 lab=clamp}
C {ipin.sym} 2040 -1050 0 0 {name=p14 lab=sensep}
C {ipin.sym} 2040 -1030 0 0 {name=p15 lab=sensen}
N -100 -1400 3300 -1400 {lab=vdd}
N -100 0 3300 0 {lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 760 -150 0 0 {name=M1
L=1
W=40
nf=4
mult=1
model=nfet_01v8
spiceprefix=X}
T {ib1 diode, 0.25 uA/sq} 560 -90 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 -150 0 0 {name=M2
L=1
W=320
nf=32
mult=1
model=nfet_01v8
spiceprefix=X}
T {8 x ib1, 80 uA at 27 C,
Vdsat 80 mV at ss_hot with the reference 1.3 x} 1040 -130 0 0 0.20 0.20 {}
N 780 -180 780 -220 {lab=ib1}
N 740 -150 720 -150 {lab=ib1}
N 720 -150 720 -220 {lab=ib1}
N 600 -220 940 -220 {lab=ib1}
N 940 -220 940 -150 {lab=ib1}
N 940 -150 960 -150 {lab=ib1}
N 780 -120 780 0 {lab=vss}
N 1000 -120 1000 0 {lab=vss}
C {lab_pin.sym} 780 -150 0 1 {name=l1 lab=vss}
C {lab_pin.sym} 1000 -150 0 1 {name=l2 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 860 -350 0 0 {name=M3
L=2
W=66
nf=6
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
T {gm/Id 17, gm1 0.65 mS: low Vgs leaves the tail
room at ss_hot, enough Vov for HD3 at ff_cold} 540 -420 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1140 -350 0 1 {name=M4
L=2
W=66
nf=6
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
T {matches M3} 1180 -410 0 0 0.20 0.20 {}
N 600 -350 840 -350 {lab=inp}
N 1160 -350 1400 -350 {lab=inn}
N 880 -320 880 -260 {lab=tail}
N 1120 -320 1120 -260 {lab=tail}
N 880 -260 1120 -260 {lab=tail}
N 1000 -260 1000 -180 {lab=tail}
C {lab_wire.sym} 1060 -260 0 0 {name=l3 sig_type=std_logic lab=tail}
C {lab_pin.sym} 880 -350 0 1 {name=l4 lab=vss}
C {lab_pin.sym} 1120 -350 0 0 {name=l5 lab=vss}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -1050 0 1 {name=M5
L=1
W=160
nf=16
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
T {4 x the CMFB diode, 40 uA} 540 -1060 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -1050 0 0 {name=M6
L=1
W=160
nf=16
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
T {matches M5} 1240 -1060 0 0 0.20 0.20 {}
C {sky130_fd_pr/res_high_po.sym} 880 -1160 0 0 {name=R1
W=1.41
L=13.1
model=res_high_po
spiceprefix=X
mult=1}
T {3.3k degeneration,
load Gm 0.32 gm1} 560 -1190 0 0 0.20 0.20 {}
C {sky130_fd_pr/res_high_po.sym} 1120 -1160 0 0 {name=R2
W=1.41
L=13.1
model=res_high_po
spiceprefix=X
mult=1}
T {matches R1} 1240 -1170 0 0 0.20 0.20 {}
N 880 -1190 880 -1400 {lab=vdd}
N 1120 -1190 1120 -1400 {lab=vdd}
N 880 -1130 880 -1080 {lab=lsp}
N 1120 -1130 1120 -1080 {lab=lsn}
N 880 -1020 880 -380 {lab=gp}
N 1120 -1020 1120 -380 {lab=gn}
N 920 -1050 1080 -1050 {lab=cmi}
C {lab_wire.sym} 1040 -1050 0 0 {name=l6 sig_type=std_logic lab=cmi}
C {lab_wire.sym} 880 -1100 0 0 {name=l7 sig_type=std_logic lab=lsp}
C {lab_wire.sym} 1120 -1100 0 1 {name=l8 sig_type=std_logic lab=lsn}
C {lab_wire.sym} 880 -780 0 0 {name=l9 sig_type=std_logic lab=gp}
C {lab_wire.sym} 1120 -780 0 1 {name=l10 sig_type=std_logic lab=gn}
C {lab_pin.sym} 880 -1050 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 1120 -1050 0 1 {name=l12 lab=vdd}
C {lab_pin.sym} 860 -1160 0 0 {name=l13 lab=vss}
C {lab_pin.sym} 1100 -1160 0 0 {name=l14 lab=vss}

C {sky130_fd_pr/res_high_po.sym} 700 -600 0 0 {name=R3
W=2.85
L=3
model=res_high_po
spiceprefix=X
mult=1}
T {nulling, about 1/gm2} 580 -700 0 0 0.20 0.20 {}
C {sky130_fd_pr/res_high_po.sym} 1300 -600 0 0 {name=R4
W=2.85
L=3
model=res_high_po
spiceprefix=X
mult=1}
T {matches R3} 1340 -700 0 0 0.20 0.20 {}
N 700 -630 700 -660 {lab=gp}
N 700 -660 880 -660 {lab=gp}
N 700 -570 700 -480 {lab=mp}
N 1300 -630 1300 -660 {lab=gn}
N 1120 -660 1300 -660 {lab=gn}
N 1300 -570 1300 -480 {lab=mn}
C {lab_pin.sym} 680 -600 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1280 -600 0 0 {name=l16 lab=vss}

C {sky130_fd_pr/pfet_01v8.sym} 980 -1320 0 0 {name=M7
L=0.35
W=400
nf=20
mult=1
model=pfet_01v8
spiceprefix=X}
T {shared header, cuts lvt leakage in power-down} 1040 -1350 0 0 0.20 0.20 {}
N 1000 -1350 1000 -1400 {lab=vdd}
N 1000 -1290 1000 -1240 {lab=head}
N 380 -1240 1620 -1240 {lab=head}
C {lab_wire.sym} 500 -1240 0 0 {name=l17 sig_type=std_logic lab=head}
C {lab_pin.sym} 960 -1320 0 0 {name=l18 lab=pd}
C {lab_pin.sym} 1000 -1320 0 1 {name=l19 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -900 0 1 {name=M8
L=1
W=160
nf=8
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
T {narrow to raise Vsg,
keeps the loads saturated at ff_hot} 100 -980 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -900 0 0 {name=M9
L=1
W=160
nf=8
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
T {matches M8} 1720 -960 0 0 0.20 0.20 {}
N 380 -930 380 -1240 {lab=head}
N 1620 -930 1620 -1240 {lab=head}
N 420 -900 880 -900 {lab=gp}
N 1120 -900 1580 -900 {lab=gn}
N 380 -870 380 -180 {lab=outp}
N 1620 -870 1620 -180 {lab=outn}
N 200 -500 380 -500 {lab=outp}
N 1620 -500 1800 -500 {lab=outn}
C {lab_pin.sym} 380 -900 0 0 {name=l20 lab=vdd}
C {lab_pin.sym} 1620 -900 0 1 {name=l21 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 160 -150 0 0 {name=M10
L=1
W=8
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
T {ib2 diode} 100 -80 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 -150 0 0 {name=M11
L=1
W=80
nf=8
mult=1
model=nfet_01v8
spiceprefix=X}
T {10 x ib2} 400 -110 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 1640 -150 0 1 {name=M12
L=1
W=80
nf=8
mult=1
model=nfet_01v8
spiceprefix=X}
T {10 x ib2} 1660 -110 0 0 0.20 0.20 {}
N 0 -220 180 -220 {lab=ib2}
N 180 -220 180 -180 {lab=ib2}
N 140 -150 120 -150 {lab=ib2}
N 120 -150 120 -220 {lab=ib2}
N 180 -120 180 0 {lab=vss}
N 380 -120 380 0 {lab=vss}
N 1620 -120 1620 0 {lab=vss}
C {lab_pin.sym} 340 -150 0 0 {name=l22 lab=ib2}
C {lab_pin.sym} 1660 -150 0 1 {name=l23 lab=ib2}
C {lab_pin.sym} 180 -150 0 1 {name=l24 lab=vss}
C {lab_pin.sym} 380 -150 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 1620 -150 0 0 {name=l26 lab=vss}

C {mongmrc_cmfb.sym} 2300 -1100 0 0 {name=x1}
N 2040 -1050 2200 -1050 {lab=sensep}
N 2040 -1030 2200 -1030 {lab=sensen}
N 2040 -1010 2200 -1010 {lab=vcm}
C {lab_pin.sym} 2200 -1090 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 2200 -1070 0 0 {name=l28 lab=vss}
C {lab_pin.sym} 2200 -990 0 0 {name=l29 lab=ib1}
C {lab_pin.sym} 2200 -970 0 0 {name=l30 lab=cmi}

C {sky130_fd_pr/pfet_01v8.sym} 2200 -700 0 0 {name=M13
L=0.35
W=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
T {pd inverter} 2240 -760 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -560 0 0 {name=M14
L=0.35
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
N 2220 -670 2220 -590 {lab=pdb}
N 2180 -700 2160 -700 {lab=pd}
N 2160 -700 2160 -560 {lab=pd}
N 2160 -560 2180 -560 {lab=pd}
N 2100 -630 2160 -630 {lab=pd}
N 2220 -630 2280 -630 {lab=pdb}
C {lab_pin.sym} 2280 -630 0 1 {name=l31 lab=pdb}
C {lab_pin.sym} 2220 -730 0 1 {name=l32 lab=vdd}
C {lab_pin.sym} 2220 -700 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 2220 -530 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 2220 -560 0 1 {name=l35 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -700 0 0 {name=M17
L=0.5
W=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
T {cmi pull-up} 2440 -760 0 0 0.20 0.20 {}
C {lab_pin.sym} 2420 -730 0 1 {name=l36 lab=vdd}
C {lab_pin.sym} 2380 -700 0 0 {name=l37 lab=pdb}
C {lab_pin.sym} 2420 -670 0 1 {name=l38 lab=cmi}
C {lab_pin.sym} 2420 -700 0 1 {name=l39 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -560 0 0 {name=M15
L=0.5
W=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
T {sinks ib1 in power-down} 2340 -510 0 0 0.20 0.20 {}
C {lab_pin.sym} 2420 -590 0 1 {name=l40 lab=ib1}
C {lab_pin.sym} 2380 -560 0 0 {name=l41 lab=pd}
C {lab_pin.sym} 2420 -530 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 2420 -560 0 1 {name=l43 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -560 0 0 {name=M16
L=0.5
W=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
T {sinks ib2 in power-down} 2600 -510 0 0 0.20 0.20 {}
C {lab_pin.sym} 2620 -590 0 1 {name=l44 lab=ib2}
C {lab_pin.sym} 2580 -560 0 0 {name=l45 lab=pd}
C {lab_pin.sym} 2620 -530 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 2620 -560 0 1 {name=l47 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 -700 0 0 {name=M19
L=0.35
W=4
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
T {gp to outp in power-down} 2640 -760 0 0 0.20 0.20 {}
C {lab_pin.sym} 2620 -730 0 1 {name=l48 lab=outp}
C {lab_pin.sym} 2580 -700 0 0 {name=l49 lab=pdb}
C {lab_pin.sym} 2620 -670 0 1 {name=l50 lab=gp}
C {lab_pin.sym} 2620 -700 0 1 {name=l51 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 -700 0 0 {name=M20
L=0.35
W=4
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
T {gn to outn in power-down} 2840 -740 0 0 0.20 0.20 {}
C {lab_pin.sym} 2820 -730 0 1 {name=l52 lab=outn}
C {lab_pin.sym} 2780 -700 0 0 {name=l53 lab=pdb}
C {lab_pin.sym} 2820 -670 0 1 {name=l54 lab=gn}
C {lab_pin.sym} 2820 -700 0 1 {name=l55 lab=vdd}

C {sky130_fd_pr/pfet_01v8.sym} 2200 -350 0 0 {name=M21
L=0.35
W=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
T {clamp inverter} 2120 -430 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -210 0 0 {name=M22
L=0.35
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
N 2220 -320 2220 -240 {lab=clampb}
N 2180 -350 2160 -350 {lab=clamp}
N 2160 -350 2160 -210 {lab=clamp}
N 2160 -210 2180 -210 {lab=clamp}
N 2100 -280 2160 -280 {lab=clamp}
N 2220 -280 2280 -280 {lab=clampb}
C {lab_pin.sym} 2280 -280 0 1 {name=l56 lab=clampb}
C {lab_pin.sym} 2220 -380 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 2220 -350 0 1 {name=l58 lab=vdd}
C {lab_pin.sym} 2220 -180 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 2220 -210 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2420 -350 0 0 {name=M24
L=0.35
W=10
nf=2
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
T {lvt conducts at vcm} 2360 -430 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 2420 -210 0 0 {name=M23
L=0.15
W=10
nf=2
mult=1
model=nfet_01v8
spiceprefix=X}
T {output short near vcm} 2360 -130 0 0 0.20 0.20 {}
N 2440 -320 2440 -240 {lab=outp}
N 2440 -180 2480 -180 {lab=outn}
N 2480 -180 2480 -380 {lab=outn}
N 2480 -380 2440 -380 {lab=outn}
C {lab_wire.sym} 2440 -290 0 1 {name=l61 sig_type=std_logic lab=outp}
C {lab_wire.sym} 2480 -250 0 0 {name=l62 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2400 -350 0 0 {name=l63 lab=clampb}
C {lab_pin.sym} 2400 -210 0 0 {name=l64 lab=clamp}
C {lab_pin.sym} 2440 -350 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 2440 -210 0 1 {name=l66 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2580 -350 0 0 {name=M26
L=0.35
W=8
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
T {lvt conducts near vdd - 0.7 V} 2560 -460 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 2580 -210 0 0 {name=M25
L=0.15
W=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
T {Miller-node short} 2560 -100 0 0 0.20 0.20 {}
N 2600 -320 2600 -240 {lab=mp}
N 2600 -180 2640 -180 {lab=mn}
N 2640 -180 2640 -380 {lab=mn}
N 2640 -380 2600 -380 {lab=mn}
C {lab_wire.sym} 2600 -290 0 1 {name=l67 sig_type=std_logic lab=mp}
C {lab_wire.sym} 2640 -250 0 0 {name=l68 sig_type=std_logic lab=mn}
C {lab_pin.sym} 2560 -350 0 0 {name=l69 lab=clampb}
C {lab_pin.sym} 2560 -210 0 0 {name=l70 lab=clamp}
C {lab_pin.sym} 2600 -350 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 2600 -210 0 1 {name=l72 lab=vss}
