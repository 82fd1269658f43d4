* mongmrc_biquad1, mongmrc_biquad2: one Active-Gm-RC section each

* BANK SIZES
* Device sides and switch widths in um, one set a bank and section. The
* op-amp bench and the model bench build their sections from the same set.
* Miller bank, section 1: 29.3 pF at code 0 and a step of 1.072 (span 1.63)
.param cc1_cf=18.51 cc1_u1=16.07 cc1_u2=16.65 cc1_u3=17.24 cc1_u4=17.86 cc1_u5=18.5 cc1_u6=17.12 cc1_u7=17.73
+ cc1_w1=11.2 cc1_w2=12 cc1_w3=12.8 cc1_w4=13.8 cc1_w5=14.8 cc1_w6=15.8 cc1_w7=17 cc1_nf1=2
+ cc1_nf2=2 cc1_nf3=2 cc1_nf4=2 cc1_nf5=2 cc1_nf6=2 cc1_nf7=2
* Miller bank, section 2: 2.55 times section 1 at every code
.param cc2_cf=29.66 cc2_u1=25.77 cc2_u2=26.68 cc2_u3=27.63 cc2_u4=28.62 cc2_u5=29.64 cc2_u6=27.43 cc2_u7=28.41
+ cc2_w1=28.5 cc2_w2=30.6 cc2_w3=32.8 cc2_w4=35.1 cc2_w5=37.7 cc2_w6=40.4 cc2_w7=43.3 cc2_nf1=4
+ cc2_nf2=4 cc2_nf3=4 cc2_nf4=5 cc2_nf5=5 cc2_nf6=5 cc2_nf7=6
* C1 bank, section 1: 15.6 pF fixed and a 1.50 pF unit
.param c11_cf=27.76 c11_cu=19.19 c11_w0=4.4 c11_w1=8.8 c11_w2=17.6 c11_w3=35.2 c11_nf0=1 c11_nf1=1
+ c11_nf2=4 c11_nf3=8
* C1 bank, section 2: 0.409 times section 1
.param c12_cf=17.69 c12_cu=12.21 c12_w0=1.8 c12_w1=3.6 c12_w2=7.2 c12_w3=14.4 c12_nf0=1 c12_nf1=1
+ c12_nf2=1 c12_nf3=4

* The stage-2 drains (drainp, drainn), the join of R2 and the next stage
* (outp, outn) and the CMFB sense inputs are ports of their own, so that the
* loop bench can break the output between them. The Miller banks stay on the
* drain side. The top level joins all three.

* SECTION 1, Q 1.307
.subckt mongmrc_biquad1 vdd vss inp inn outp outn vcm ib1 ib2 pd clamp
+ tc1_3 tc1_2 tc1_1 tc1_0 th1 th2 th3 th4 th5 th6 th7 drainp drainn sensep sensen

* input and feedback resistors, 8 kohm
xr1p inp xn vss sky130_fd_pr__res_high_po w=2.85 l=69
xr1n inn xp vss sky130_fd_pr__res_high_po w=2.85 l=69
xr2p outp xn vss sky130_fd_pr__res_high_po w=2.85 l=69
xr2n outn xp vss sky130_fd_pr__res_high_po w=2.85 l=69

xota vdd vss xp xn drainp drainn mp mn vcm ib1 ib2 pd clamp sensep sensen mongmrc_ota

xc1 xp xn vdd vss tc1_3 tc1_2 tc1_1 tc1_0 mongmrc_c1bank
+ cf={c11_cf} cu={c11_cu} w0={c11_w0} w1={c11_w1} w2={c11_w2} w3={c11_w3} nf0={c11_nf0} nf1={c11_nf1}
+ nf2={c11_nf2} nf3={c11_nf3}
xccp mp drainp vdd vss th1 th2 th3 th4 th5 th6 th7 mongmrc_ccbank
+ cf={cc1_cf} u1={cc1_u1} u2={cc1_u2} u3={cc1_u3} u4={cc1_u4} u5={cc1_u5} u6={cc1_u6} u7={cc1_u7}
+ w1={cc1_w1} w2={cc1_w2} w3={cc1_w3} w4={cc1_w4} w5={cc1_w5} w6={cc1_w6} w7={cc1_w7} nf1={cc1_nf1}
+ nf2={cc1_nf2} nf3={cc1_nf3} nf4={cc1_nf4} nf5={cc1_nf5} nf6={cc1_nf6} nf7={cc1_nf7}
xccn mn drainn vdd vss th1 th2 th3 th4 th5 th6 th7 mongmrc_ccbank
+ cf={cc1_cf} u1={cc1_u1} u2={cc1_u2} u3={cc1_u3} u4={cc1_u4} u5={cc1_u5} u6={cc1_u6} u7={cc1_u7}
+ w1={cc1_w1} w2={cc1_w2} w3={cc1_w3} w4={cc1_w4} w5={cc1_w5} w6={cc1_w6} w7={cc1_w7} nf1={cc1_nf1}
+ nf2={cc1_nf2} nf3={cc1_nf3} nf4={cc1_nf4} nf5={cc1_nf5} nf6={cc1_nf6} nf7={cc1_nf7}

* wire loads, estimated
cwxp xp vss 30f
cwxn xn vss 30f
cwop outp vss 40f
cwon outn vss 40f
.ends

* SECTION 2, Q 0.541
.subckt mongmrc_biquad2 vdd vss inp inn outp outn vcm ib1 ib2 pd clamp
+ tc1_3 tc1_2 tc1_1 tc1_0 th1 th2 th3 th4 th5 th6 th7 drainp drainn sensep sensen

xr1p inp xn vss sky130_fd_pr__res_high_po w=2.85 l=69
xr1n inn xp vss sky130_fd_pr__res_high_po w=2.85 l=69
xr2p outp xn vss sky130_fd_pr__res_high_po w=2.85 l=69
xr2n outn xp vss sky130_fd_pr__res_high_po w=2.85 l=69

xota vdd vss xp xn drainp drainn mp mn vcm ib1 ib2 pd clamp sensep sensen mongmrc_ota

xc1 xp xn vdd vss tc1_3 tc1_2 tc1_1 tc1_0 mongmrc_c1bank
+ cf={c12_cf} cu={c12_cu} w0={c12_w0} w1={c12_w1} w2={c12_w2} w3={c12_w3} nf0={c12_nf0} nf1={c12_nf1}
+ nf2={c12_nf2} nf3={c12_nf3}
xccp mp drainp vdd vss th1 th2 th3 th4 th5 th6 th7 mongmrc_ccbank
+ cf={cc2_cf} u1={cc2_u1} u2={cc2_u2} u3={cc2_u3} u4={cc2_u4} u5={cc2_u5} u6={cc2_u6} u7={cc2_u7}
+ w1={cc2_w1} w2={cc2_w2} w3={cc2_w3} w4={cc2_w4} w5={cc2_w5} w6={cc2_w6} w7={cc2_w7} nf1={cc2_nf1}
+ nf2={cc2_nf2} nf3={cc2_nf3} nf4={cc2_nf4} nf5={cc2_nf5} nf6={cc2_nf6} nf7={cc2_nf7}
xccn mn drainn vdd vss th1 th2 th3 th4 th5 th6 th7 mongmrc_ccbank
+ cf={cc2_cf} u1={cc2_u1} u2={cc2_u2} u3={cc2_u3} u4={cc2_u4} u5={cc2_u5} u6={cc2_u6} u7={cc2_u7}
+ w1={cc2_w1} w2={cc2_w2} w3={cc2_w3} w4={cc2_w4} w5={cc2_w5} w6={cc2_w6} w7={cc2_w7} nf1={cc2_nf1}
+ nf2={cc2_nf2} nf3={cc2_nf3} nf4={cc2_nf4} nf5={cc2_nf5} nf6={cc2_nf6} nf7={cc2_nf7}

cwxp xp vss 30f
cwxn xn vss 30f
cwop outp vss 40f
cwon outn vss 40f
.ends
