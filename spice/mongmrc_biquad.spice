* mongmrc_biquad1, mongmrc_biquad2: one Active-Gm-RC section each

* SECTION 1, Q 1.307
.subckt mongmrc_biquad1 vdd vss inp inn outp outn vcm ib1 ib2 pd clamp
+ tc1_3 tc1_2 tc1_1 tc1_0 tcc_2 tcc_1 tcc_0

* input and feedback resistors, 8 kohm
xr1p inp xn vss sky130_fd_pr__res_high_po w=2.85 l=69
xr1n inn xp vss sky130_fd_pr__res_high_po w=2.85 l=69
xr2p outp xn vss sky130_fd_pr__res_high_po w=2.85 l=69
xr2n outn xp vss sky130_fd_pr__res_high_po w=2.85 l=69

xota vdd vss xp xn outp outn mp mn vcm ib1 ib2 pd clamp outp outn mongmrc_ota
xc1 xp xn vdd vss tc1_3 tc1_2 tc1_1 tc1_0 mongmrc_c1bank1
xccp mp outp vdd vss tcc_2 tcc_1 tcc_0 mongmrc_ccbank1
xccn mn outn vdd vss tcc_2 tcc_1 tcc_0 mongmrc_ccbank1

* wire loads, estimated
cwxp xp vss 30f
cwxn xn vss 30f
cwop outp vss 40f
cwon outn vss 40f
.ends

* SECTION 2, Q 0.541
.subckt mongmrc_biquad2 vdd vss inp inn outp outn vcm ib1 ib2 pd clamp
+ tc1_3 tc1_2 tc1_1 tc1_0 tcc_2 tcc_1 tcc_0

xr1p inp xn vss sky130_fd_pr__res_high_po w=2.85 l=69
xr1n inn xp vss sky130_fd_pr__res_high_po w=2.85 l=69
xr2p outp xn vss sky130_fd_pr__res_high_po w=2.85 l=69
xr2n outn xp vss sky130_fd_pr__res_high_po w=2.85 l=69

xota vdd vss xp xn outp outn mp mn vcm ib1 ib2 pd clamp outp outn mongmrc_ota
xc1 xp xn vdd vss tc1_3 tc1_2 tc1_1 tc1_0 mongmrc_c1bank2
xccp mp outp vdd vss tcc_2 tcc_1 tcc_0 mongmrc_ccbank2
xccn mn outn vdd vss tcc_2 tcc_1 tcc_0 mongmrc_ccbank2

cwxp xp vss 30f
cwxn xn vss 30f
cwop outp vss 40f
cwon outn vss 40f
.ends
