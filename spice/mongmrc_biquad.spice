* mongmrc_biquad1, mongmrc_biquad2: one Active-Gm-RC section each

* The stage-2 drains (drainp, drainn), the join of R2 and the next stage
* (outp, outn) and the CMFB sense inputs are ports of their own, so that the
* loop bench can break the output between them. The Miller banks stay on the
* drain side. The top level joins all three.

* SECTION 1, Q 1.307
.subckt mongmrc_biquad1 vdd vss inp inn outp outn vcm ib1 ib2 pd clamp
+ tc1_3 tc1_2 tc1_1 tc1_0 tcc_2 tcc_1 tcc_0 drainp drainn sensep sensen

* input and feedback resistors, 8 kohm
xr1p inp xn vss sky130_fd_pr__res_high_po w=2.85 l=69
xr1n inn xp vss sky130_fd_pr__res_high_po w=2.85 l=69
xr2p outp xn vss sky130_fd_pr__res_high_po w=2.85 l=69
xr2n outn xp vss sky130_fd_pr__res_high_po w=2.85 l=69

xota vdd vss xp xn drainp drainn mp mn vcm ib1 ib2 pd clamp sensep sensen mongmrc_ota
xc1 xp xn vdd vss tc1_3 tc1_2 tc1_1 tc1_0 mongmrc_c1bank1
xccp mp drainp vdd vss tcc_2 tcc_1 tcc_0 mongmrc_ccbank1
xccn mn drainn vdd vss tcc_2 tcc_1 tcc_0 mongmrc_ccbank1

* wire loads, estimated
cwxp xp vss 30f
cwxn xn vss 30f
cwop outp vss 40f
cwon outn vss 40f
.ends

* SECTION 2, Q 0.541
.subckt mongmrc_biquad2 vdd vss inp inn outp outn vcm ib1 ib2 pd clamp
+ tc1_3 tc1_2 tc1_1 tc1_0 tcc_2 tcc_1 tcc_0 drainp drainn sensep sensen

xr1p inp xn vss sky130_fd_pr__res_high_po w=2.85 l=69
xr1n inn xp vss sky130_fd_pr__res_high_po w=2.85 l=69
xr2p outp xn vss sky130_fd_pr__res_high_po w=2.85 l=69
xr2n outn xp vss sky130_fd_pr__res_high_po w=2.85 l=69

xota vdd vss xp xn drainp drainn mp mn vcm ib1 ib2 pd clamp sensep sensen mongmrc_ota
xc1 xp xn vdd vss tc1_3 tc1_2 tc1_1 tc1_0 mongmrc_c1bank2
xccp mp drainp vdd vss tcc_2 tcc_1 tcc_0 mongmrc_ccbank2
xccn mn drainn vdd vss tcc_2 tcc_1 tcc_0 mongmrc_ccbank2

cwxp xp vss 30f
cwxn xn vss 30f
cwop outp vss 40f
cwon outn vss 40f
.ends
