v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -240 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 -280 0 0 {name=p3 lab=inp}
C {ipin.sym} -200 -320 0 0 {name=p4 lab=inn}
C {opin.sym} -200 -360 0 0 {name=p5 lab=outp}
C {opin.sym} -200 -400 0 0 {name=p6 lab=outn}
C {iopin.sym} -200 -440 0 0 {name=p7 lab=mp}
C {iopin.sym} -200 -480 0 0 {name=p8 lab=mn}
C {ipin.sym} -200 -520 0 0 {name=p9 lab=vcm}
C {ipin.sym} -200 -560 0 0 {name=p10 lab=ib1}
C {ipin.sym} -200 -600 0 0 {name=p11 lab=ib2}
C {ipin.sym} -200 -640 0 0 {name=p12 lab=pd}
C {ipin.sym} -200 -680 0 0 {name=p13 lab=clamp}
C {ipin.sym} -200 -720 0 0 {name=p14 lab=sensep}
C {ipin.sym} -200 -760 0 0 {name=p15 lab=sensen}
T {STAGE 1} 140 -210 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -310 0 0 {name=M1
L=1
W=20
nf=2
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 220 -340 0 1 {name=l1 lab=ib1}
C {lab_pin.sym} 180 -310 0 0 {name=l2 lab=ib1}
C {lab_pin.sym} 220 -280 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 220 -310 0 1 {name=l4 lab=vss}
T {ib1 diode, 0.5 uA/sq} 140 -265 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 -310 0 0 {name=M2
L=1
W=320
nf=32
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 540 -340 0 1 {name=l5 lab=tail}
C {lab_pin.sym} 500 -310 0 0 {name=l6 lab=ib1}
C {lab_pin.sym} 540 -280 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 540 -310 0 1 {name=l8 lab=vss}
T {16 x ib1, about 150 uA; 0.5 uA/sq stays saturated at ss_cold} 460 -265 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 -310 0 0 {name=M3
L=3
W=44
nf=4
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 860 -340 0 1 {name=l9 lab=gp}
C {lab_pin.sym} 820 -310 0 0 {name=l10 lab=inp}
C {lab_pin.sym} 860 -280 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 860 -310 0 1 {name=l12 lab=vss}
T {gm/Id 9.5, gm1 0.73 mS; steers the Miller current at 700 kHz} 780 -265 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1160 -310 0 0 {name=M4
L=3
W=44
nf=4
mult=1
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1180 -340 0 1 {name=l13 lab=gn}
C {lab_pin.sym} 1140 -310 0 0 {name=l14 lab=inn}
C {lab_pin.sym} 1180 -280 0 1 {name=l15 lab=tail}
C {lab_pin.sym} 1180 -310 0 1 {name=l16 lab=vss}
T {matches M3} 1100 -265 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1480 -310 0 0 {name=M5
L=1
W=160
nf=16
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1500 -280 0 1 {name=l17 lab=gp}
C {lab_pin.sym} 1460 -310 0 0 {name=l18 lab=cmi}
C {lab_pin.sym} 1500 -340 0 1 {name=l19 lab=lsp}
C {lab_pin.sym} 1500 -310 0 1 {name=l20 lab=vdd}
T {8 x the CMFB replica, 75 uA} 1420 -265 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 -310 0 0 {name=R1
W=1.41
L=13.1
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1800 -340 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 1800 -280 0 0 {name=l22 lab=lsp}
C {lab_pin.sym} 1780 -310 0 0 {name=l23 lab=vss}
T {3.3k degeneration, load Gm 0.32 gm1} 1740 -265 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -530 0 0 {name=M6
L=1
W=160
nf=16
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 220 -500 0 1 {name=l24 lab=gn}
C {lab_pin.sym} 180 -530 0 0 {name=l25 lab=cmi}
C {lab_pin.sym} 220 -560 0 1 {name=l26 lab=lsn}
C {lab_pin.sym} 220 -530 0 1 {name=l27 lab=vdd}
T {matches M5} 140 -485 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 520 -530 0 0 {name=R2
W=1.41
L=13.1
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 520 -560 0 0 {name=l28 lab=vdd}
C {lab_pin.sym} 520 -500 0 0 {name=l29 lab=lsn}
C {lab_pin.sym} 500 -530 0 0 {name=l30 lab=vss}
T {matches R1} 460 -485 0 0 0.2 0.2 {}
T {STAGE 2} 140 -1090 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 200 -1190 0 0 {name=R3
W=2.85
L=3
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 -1220 0 0 {name=l37 lab=gp}
C {lab_pin.sym} 200 -1160 0 0 {name=l38 lab=mp}
C {lab_pin.sym} 180 -1190 0 0 {name=l39 lab=vss}
T {nulling, about 1/gm2} 140 -1145 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 520 -1190 0 0 {name=R4
W=2.85
L=3
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 520 -1220 0 0 {name=l40 lab=gn}
C {lab_pin.sym} 520 -1160 0 0 {name=l41 lab=mn}
C {lab_pin.sym} 500 -1190 0 0 {name=l42 lab=vss}
T {matches R3} 460 -1145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 -1190 0 0 {name=M7
L=0.35
W=400
nf=20
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 860 -1160 0 1 {name=l43 lab=head}
C {lab_pin.sym} 820 -1190 0 0 {name=l44 lab=pd}
C {lab_pin.sym} 860 -1220 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 860 -1190 0 1 {name=l46 lab=vdd}
T {shared header, cuts lvt leakage in power-down} 780 -1145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1160 -1190 0 0 {name=M8
L=1
W=160
nf=8
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1180 -1160 0 1 {name=l47 lab=outp}
C {lab_pin.sym} 1140 -1190 0 0 {name=l48 lab=gp}
C {lab_pin.sym} 1180 -1220 0 1 {name=l49 lab=head}
C {lab_pin.sym} 1180 -1190 0 1 {name=l50 lab=vdd}
T {narrow to raise Vsg, keeps the loads saturated at ff_hot} 1100 -1145 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1480 -1190 0 0 {name=M9
L=1
W=160
nf=8
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1500 -1160 0 1 {name=l51 lab=outn}
C {lab_pin.sym} 1460 -1190 0 0 {name=l52 lab=gn}
C {lab_pin.sym} 1500 -1220 0 1 {name=l53 lab=head}
C {lab_pin.sym} 1500 -1190 0 1 {name=l54 lab=vdd}
T {matches M8} 1420 -1145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -1190 0 0 {name=M10
L=1
W=8
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1820 -1220 0 1 {name=l55 lab=ib2}
C {lab_pin.sym} 1780 -1190 0 0 {name=l56 lab=ib2}
C {lab_pin.sym} 1820 -1160 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 1820 -1190 0 1 {name=l58 lab=vss}
T {ib2 diode} 1740 -1145 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -1410 0 0 {name=M11
L=1
W=80
nf=8
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 220 -1440 0 1 {name=l59 lab=outp}
C {lab_pin.sym} 180 -1410 0 0 {name=l60 lab=ib2}
C {lab_pin.sym} 220 -1380 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 220 -1410 0 1 {name=l62 lab=vss}
T {10 x ib2} 140 -1365 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 -1410 0 0 {name=M12
L=1
W=80
nf=8
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 540 -1440 0 1 {name=l63 lab=outn}
C {lab_pin.sym} 500 -1410 0 0 {name=l64 lab=ib2}
C {lab_pin.sym} 540 -1380 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 540 -1410 0 1 {name=l66 lab=vss}
T {10 x ib2} 460 -1365 0 0 0.2 0.2 {}
T {COMMON-MODE FEEDBACK} 140 -1640 0 0 0.3 0.3 {}
C {mongmrc_cmfb.sym} 200 -1740 0 0 {name=x1}
C {lab_pin.sym} 100 -1730 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 100 -1710 0 0 {name=l68 lab=vss}
C {lab_pin.sym} 100 -1690 0 0 {name=l69 lab=sensep}
C {lab_pin.sym} 100 -1670 0 0 {name=l70 lab=sensen}
C {lab_pin.sym} 100 -1650 0 0 {name=l71 lab=vcm}
C {lab_pin.sym} 100 -1630 0 0 {name=l72 lab=ib1}
C {lab_pin.sym} 100 -1610 0 0 {name=l73 lab=cmi}
T {POWER DOWN} 140 -1970 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -2070 0 0 {name=M13
L=0.35
W=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 220 -2040 0 1 {name=l74 lab=pdb}
C {lab_pin.sym} 180 -2070 0 0 {name=l75 lab=pd}
C {lab_pin.sym} 220 -2100 0 1 {name=l76 lab=vdd}
C {lab_pin.sym} 220 -2070 0 1 {name=l77 lab=vdd}
T {pd inverter} 140 -2025 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 -2070 0 0 {name=M14
L=0.35
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 540 -2100 0 1 {name=l78 lab=pdb}
C {lab_pin.sym} 500 -2070 0 0 {name=l79 lab=pd}
C {lab_pin.sym} 540 -2040 0 1 {name=l80 lab=vss}
C {lab_pin.sym} 540 -2070 0 1 {name=l81 lab=vss}
T {pd inverter} 460 -2025 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 -2070 0 0 {name=M15
L=0.5
W=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 860 -2100 0 1 {name=l82 lab=ib1}
C {lab_pin.sym} 820 -2070 0 0 {name=l83 lab=pd}
C {lab_pin.sym} 860 -2040 0 1 {name=l84 lab=vss}
C {lab_pin.sym} 860 -2070 0 1 {name=l85 lab=vss}
T {sinks ib1 in power-down} 780 -2025 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1160 -2070 0 0 {name=M16
L=0.5
W=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1180 -2100 0 1 {name=l86 lab=ib2}
C {lab_pin.sym} 1140 -2070 0 0 {name=l87 lab=pd}
C {lab_pin.sym} 1180 -2040 0 1 {name=l88 lab=vss}
C {lab_pin.sym} 1180 -2070 0 1 {name=l89 lab=vss}
T {sinks ib2 in power-down} 1100 -2025 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1480 -2070 0 0 {name=M17
L=0.5
W=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1500 -2040 0 1 {name=l90 lab=cmi}
C {lab_pin.sym} 1460 -2070 0 0 {name=l91 lab=pdb}
C {lab_pin.sym} 1500 -2100 0 1 {name=l92 lab=vdd}
C {lab_pin.sym} 1500 -2070 0 1 {name=l93 lab=vdd}
T {cmi pull-up} 1420 -2025 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -2290 0 0 {name=M19
L=0.35
W=4
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 220 -2260 0 1 {name=l98 lab=gp}
C {lab_pin.sym} 180 -2290 0 0 {name=l99 lab=pdb}
C {lab_pin.sym} 220 -2320 0 1 {name=l100 lab=outp}
C {lab_pin.sym} 220 -2290 0 1 {name=l101 lab=vdd}
T {gp to outp in power-down} 140 -2245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 -2290 0 0 {name=M20
L=0.35
W=4
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 540 -2260 0 1 {name=l102 lab=gn}
C {lab_pin.sym} 500 -2290 0 0 {name=l103 lab=pdb}
C {lab_pin.sym} 540 -2320 0 1 {name=l104 lab=outn}
C {lab_pin.sym} 540 -2290 0 1 {name=l105 lab=vdd}
T {gn to outn in power-down} 460 -2245 0 0 0.2 0.2 {}
T {CLAMP} 140 -2520 0 0 0.3 0.3 {}
T {In power-down each stage-2 gate is tied to its own output, not to vdd, and the header alone holds stage 2 off. Cc then keeps close to its working charge, so release kicks the outputs up a little instead of down by a volt.} 140 -2160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -2620 0 0 {name=M21
L=0.35
W=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X}
C {lab_pin.sym} 220 -2590 0 1 {name=l106 lab=clampb}
C {lab_pin.sym} 180 -2620 0 0 {name=l107 lab=clamp}
C {lab_pin.sym} 220 -2650 0 1 {name=l108 lab=vdd}
C {lab_pin.sym} 220 -2620 0 1 {name=l109 lab=vdd}
T {clamp inverter} 140 -2575 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 -2620 0 0 {name=M22
L=0.35
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 540 -2650 0 1 {name=l110 lab=clampb}
C {lab_pin.sym} 500 -2620 0 0 {name=l111 lab=clamp}
C {lab_pin.sym} 540 -2590 0 1 {name=l112 lab=vss}
C {lab_pin.sym} 540 -2620 0 1 {name=l113 lab=vss}
T {clamp inverter} 460 -2575 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 -2620 0 0 {name=M23
L=0.15
W=10
nf=2
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 860 -2650 0 1 {name=l114 lab=outp}
C {lab_pin.sym} 820 -2620 0 0 {name=l115 lab=clamp}
C {lab_pin.sym} 860 -2590 0 1 {name=l116 lab=outn}
C {lab_pin.sym} 860 -2620 0 1 {name=l117 lab=vss}
T {output short near vcm} 780 -2575 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1160 -2620 0 0 {name=M24
L=0.35
W=10
nf=2
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1180 -2590 0 1 {name=l118 lab=outp}
C {lab_pin.sym} 1140 -2620 0 0 {name=l119 lab=clampb}
C {lab_pin.sym} 1180 -2650 0 1 {name=l120 lab=outn}
C {lab_pin.sym} 1180 -2620 0 1 {name=l121 lab=vdd}
T {lvt conducts at vcm} 1100 -2575 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 -2620 0 0 {name=M25
L=0.15
W=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1500 -2650 0 1 {name=l122 lab=mp}
C {lab_pin.sym} 1460 -2620 0 0 {name=l123 lab=clamp}
C {lab_pin.sym} 1500 -2590 0 1 {name=l124 lab=mn}
C {lab_pin.sym} 1500 -2620 0 1 {name=l125 lab=vss}
T {Miller-node short} 1420 -2575 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -2620 0 0 {name=M26
L=0.35
W=8
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1820 -2590 0 1 {name=l126 lab=mp}
C {lab_pin.sym} 1780 -2620 0 0 {name=l127 lab=clampb}
C {lab_pin.sym} 1820 -2650 0 1 {name=l128 lab=mn}
C {lab_pin.sym} 1820 -2620 0 1 {name=l129 lab=vdd}
T {lvt conducts near vdd - 0.7 V} 1740 -2575 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -2840 0 0 {name=M27
L=1
W=16
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 220 -2810 0 1 {name=l130 lab=rep}
C {lab_pin.sym} 180 -2840 0 0 {name=l131 lab=rep}
C {lab_pin.sym} 220 -2870 0 1 {name=l132 lab=head}
C {lab_pin.sym} 220 -2840 0 1 {name=l133 lab=vdd}
T {stage-2 replica, 1/10 of M8} 140 -2795 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 -2840 0 0 {name=M28
L=0.5
W=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 540 -2870 0 1 {name=l134 lab=rep}
C {lab_pin.sym} 500 -2840 0 0 {name=l135 lab=clamp}
C {lab_pin.sym} 540 -2810 0 1 {name=l136 lab=repsink}
C {lab_pin.sym} 540 -2840 0 1 {name=l137 lab=vss}
T {replica enable} 460 -2795 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 -2840 0 0 {name=M29
L=1
W=8
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 860 -2870 0 1 {name=l138 lab=repsink}
C {lab_pin.sym} 820 -2840 0 0 {name=l139 lab=ib2}
C {lab_pin.sym} 860 -2810 0 1 {name=l140 lab=vss}
C {lab_pin.sym} 860 -2840 0 1 {name=l141 lab=vss}
T {1 x ib2} 780 -2795 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1160 -2840 0 0 {name=M30
L=0.15
W=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1180 -2870 0 1 {name=l142 lab=mp}
C {lab_pin.sym} 1140 -2840 0 0 {name=l143 lab=clamp}
C {lab_pin.sym} 1180 -2810 0 1 {name=l144 lab=rep}
C {lab_pin.sym} 1180 -2840 0 1 {name=l145 lab=vss}
T {replica to mp} 1100 -2795 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1480 -2840 0 0 {name=M31
L=0.35
W=8
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1500 -2810 0 1 {name=l146 lab=mp}
C {lab_pin.sym} 1460 -2840 0 0 {name=l147 lab=clampb}
C {lab_pin.sym} 1500 -2870 0 1 {name=l148 lab=rep}
C {lab_pin.sym} 1500 -2840 0 1 {name=l149 lab=vdd}
T {replica to mp} 1420 -2795 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -2840 0 0 {name=M32
L=0.15
W=4
nf=1
mult=1
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 1820 -2870 0 1 {name=l150 lab=mn}
C {lab_pin.sym} 1780 -2840 0 0 {name=l151 lab=clamp}
C {lab_pin.sym} 1820 -2810 0 1 {name=l152 lab=rep}
C {lab_pin.sym} 1820 -2840 0 1 {name=l153 lab=vss}
T {replica to mn} 1740 -2795 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -3060 0 0 {name=M33
L=0.35
W=8
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 220 -3030 0 1 {name=l154 lab=mn}
C {lab_pin.sym} 180 -3060 0 0 {name=l155 lab=clampb}
C {lab_pin.sym} 220 -3090 0 1 {name=l156 lab=rep}
C {lab_pin.sym} 220 -3060 0 1 {name=l157 lab=vdd}
T {replica to mn} 140 -3015 0 0 0.2 0.2 {}
