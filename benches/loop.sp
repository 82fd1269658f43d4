* mongmrc loops: op-amp gain in the closed sections at every Miller code, common-mode loop by double injection at the op-amp outputs
.include ../build/xschem/mongmrc_ota.spice
.include ../build/xschem/mongmrc_c1bank1.spice
.include ../build/xschem/mongmrc_c1bank2.spice
.include ../build/xschem/mongmrc_ccbank1.spice
.include ../build/xschem/mongmrc_ccbank2.spice
.include ../build/xschem/mongmrc_bias.spice
.include fixture.sp

* SECTIONS WITH THE OUTPUT BREAK
* Copies of mongmrc_biquad1 and mongmrc_biquad2 in which the stage-2 drains
* (drainp, drainn) and the sense inputs are ports, so that the deck can break
* the outputs between the drains and the join of sense, R2 and the next stage.
* The Miller banks stay on the drain side. On the join side they would close
* a loop from the sense through the CMFB, stage 1 and Cc back to the join that
* bypasses stage 2, and the loop gain read there carries a right-half-plane
* pole (about 5 kHz at tt), so it has no margin to read.
.subckt loop_biquad1 vdd vss inp inn outp outn vcm ib1 ib2 pd clamp
+ tc1_3 tc1_2 tc1_1 tc1_0 tcc_2 tcc_1 tcc_0 drainp drainn sensep sensen otavdd
xr1p inp xn vss sky130_fd_pr__res_high_po w=2.85 l=69
xr1n inn xp vss sky130_fd_pr__res_high_po w=2.85 l=69
xr2p outp xn vss sky130_fd_pr__res_high_po w=2.85 l=69
xr2n outn xp vss sky130_fd_pr__res_high_po w=2.85 l=69
xota otavdd vss xp xn drainp drainn mp mn vcm ib1 ib2 pd clamp sensep sensen mongmrc_ota
xc1 xp xn vdd vss tc1_3 tc1_2 tc1_1 tc1_0 mongmrc_c1bank1
xccp mp drainp vdd vss tcc_2 tcc_1 tcc_0 mongmrc_ccbank1
xccn mn drainn vdd vss tcc_2 tcc_1 tcc_0 mongmrc_ccbank1
cwxp xp vss 30f
cwxn xn vss 30f
cwop outp vss 40f
cwon outn vss 40f
.ends

.subckt loop_biquad2 vdd vss inp inn outp outn vcm ib1 ib2 pd clamp
+ tc1_3 tc1_2 tc1_1 tc1_0 tcc_2 tcc_1 tcc_0 drainp drainn sensep sensen otavdd
xr1p inp xn vss sky130_fd_pr__res_high_po w=2.85 l=69
xr1n inn xp vss sky130_fd_pr__res_high_po w=2.85 l=69
xr2p outp xn vss sky130_fd_pr__res_high_po w=2.85 l=69
xr2n outn xp vss sky130_fd_pr__res_high_po w=2.85 l=69
xota otavdd vss xp xn drainp drainn mp mn vcm ib1 ib2 pd clamp sensep sensen mongmrc_ota
xc1 xp xn vdd vss tc1_3 tc1_2 tc1_1 tc1_0 mongmrc_c1bank2
xccp mp drainp vdd vss tcc_2 tcc_1 tcc_0 mongmrc_ccbank2
xccn mn drainn vdd vss tcc_2 tcc_1 tcc_0 mongmrc_ccbank2
cwxp xp vss 30f
cwxn xn vss 30f
cwop outp vss 40f
cwon outn vss 40f
.ends

* THE FILTER
* mongmrc as in spice/mongmrc.spice, with the two sections above.
.param tc1 = 7 tcc = 3 drive = 1
.param inject_v1 = 0 inject_i1 = 0 inject_v2 = 0 inject_i2 = 0
.param join1 = 1m hold1 = 1e-18 join2 = 1m hold2 = 1e-18
vsigp sigp 0 dc {vdd / 2} ac {0.5 * drive}
vsign sign 0 dc {vdd / 2} ac {0.5 * drive} 180
vpdrv pdrv 0 0

xbias vdd 0 ibias pd ib1_1 ib2_1 ib1_2 ib2_2 clamp mongmrc_bias
xbq1 vdd 0 inp inn midp midn vcm ib1_1 ib2_1 pd clamp
+ tc1_3 tc1_2 tc1_1 tc1_0 tcc_2 tcc_1 tcc_0 drain1p drain1n sense1p sense1n ota1vdd loop_biquad1
xbq2 vdd 0 midp midn outp outn vcm ib1_2 ib2_2 pd clamp
+ tc1_3 tc1_2 tc1_1 tc1_0 tcc_2 tcc_1 tcc_0 drain2p drain2n sense2p sense2n ota2vdd loop_biquad2
cwb1 ib1_1 0 50f
cwb2 ib2_1 0 50f
cwb3 ib1_2 0 50f
cwb4 ib2_2 0 50f
cwcl clamp 0 80f
cwmp midp 0 60f
cwmn midn 0 60f

* INJECTION
* Equal sources on both sides inject in common mode only. The series sources
* carry the voltage injection and read the currents of the current injection.
vota1 vdd ota1vdd 0
vota2 vdd ota2vdd 0
vinj1p midp drain1p dc 0 ac {inject_v1}
vinj1n midn drain1n dc 0 ac {inject_v1}
iinj1p 0 midp dc 0 ac {inject_i1}
iinj1n 0 midn dc 0 ac {inject_i1}
vinj2p outp drain2p dc 0 ac {inject_v2}
vinj2n outn drain2n dc 0 ac {inject_v2}
iinj2p 0 outp dc 0 ac {inject_i2}
iinj2n 0 outn dc 0 ac {inject_i2}

* SENSE JOIN
* The sense inputs draw no DC current, so a large join resistor with a large
* capacitor holds them at their operating point in AC. That opens the CMFB
* path alone and leaves the inner loop through R2 and the tail to be read.
rjoin1p midp sense1p {join1}
rjoin1n midn sense1n {join1}
chold1p sense1p 0 {hold1}
chold1n sense1n 0 {hold1}
rjoin2p outp sense2p {join2}
rjoin2n outn sense2n {join2}
chold2p sense2p 0 {hold2}
chold2n sense2n 0 {hold2}

.save v(midp) v(midn) v(outp) v(outn) v(xbq1.xp) v(xbq1.xn) v(xbq2.xp) v(xbq2.xn)
.save v(xbq1.mp) v(xbq1.mn) v(xbq2.mp) v(xbq2.mn) v(drain1p) v(drain1n) v(drain2p) v(drain2n)
.save i(vinj1p) i(vinj1n) i(vinj2p) i(vinj2n) i(vota1) i(vota2)

.control
set wr_singlescale

* OPERATING POINT
op
let out1_cm_v = (v(midp) + v(midn)) / 2
let out2_cm_v = (v(outp) + v(outn)) / 2
let stage1_cm1_v = (v(xbq1.mp) + v(xbq1.mn)) / 2
let stage1_cm2_v = (v(xbq2.mp) + v(xbq2.mn)) / 2
let ota1_supply_ua = i(vota1) * 1e6
let ota2_supply_ua = i(vota2) * 1e6
print out1_cm_v out2_cm_v stage1_cm1_v stage1_cm2_v ota1_supply_ua ota2_supply_ua
destroy all

* OP-AMP GAIN AT EVERY MILLER CODE
foreach code 0 1 2 3 4 5 6 7
  alterparam tcc = $code
  reset
  ac dec 20 10 1g
  let dm1 = (v(midp) - v(midn)) / (v(xbq1.xp) - v(xbq1.xn))
  let dm2 = (v(outp) - v(outn)) / (v(xbq2.xp) - v(xbq2.xn))
  wrdata dm1_{$code}.txt dm1
  wrdata dm2_{$code}.txt dm2
  destroy all
end

* COMMON-MODE LOOP, FIRST AND LAST MILLER CODE
* tv = -v(drain)/v(join) under the voltage injection, ti = -i(drain to
* join)/i(into the join) under the current injection, both in common mode.
alterparam drive = 0
foreach code 0 7
  alterparam tcc = $code
  alterparam inject_v1 = 1
  reset
  ac dec 20 10 1g
  let tv = -(v(drain1p) + v(drain1n)) / (v(midp) + v(midn))
  wrdata tv1_{$code}.txt tv
  destroy all
  alterparam inject_v1 = 0
  alterparam inject_i1 = 1
  reset
  ac dec 20 10 1g
  let ti = (i(vinj1p) + i(vinj1n)) / (2 - i(vinj1p) - i(vinj1n))
  wrdata ti1_{$code}.txt ti
  destroy all
  alterparam inject_i1 = 0
  alterparam inject_v2 = 1
  reset
  ac dec 20 10 1g
  let tv = -(v(drain2p) + v(drain2n)) / (v(outp) + v(outn))
  wrdata tv2_{$code}.txt tv
  destroy all
  alterparam inject_v2 = 0
  alterparam inject_i2 = 1
  reset
  ac dec 20 10 1g
  let ti = (i(vinj2p) + i(vinj2n)) / (2 - i(vinj2p) - i(vinj2n))
  wrdata ti2_{$code}.txt ti
  destroy all
  alterparam inject_i2 = 0
end

* INNER LOOP, SENSE HELD
alterparam tcc = 3
alterparam join1 = 1g
alterparam hold1 = 1k
alterparam inject_v1 = 1
reset
ac dec 1 1m 10m
let tv = -(v(drain1p) + v(drain1n)) / (v(midp) + v(midn))
wrdata tv1_inner.txt tv
destroy all
alterparam inject_v1 = 0
alterparam inject_i1 = 1
reset
ac dec 1 1m 10m
let ti = (i(vinj1p) + i(vinj1n)) / (2 - i(vinj1p) - i(vinj1n))
wrdata ti1_inner.txt ti
destroy all
alterparam inject_i1 = 0
alterparam join1 = 1m
alterparam hold1 = 1e-18
alterparam join2 = 1g
alterparam hold2 = 1k
alterparam inject_v2 = 1
reset
ac dec 1 1m 10m
let tv = -(v(drain2p) + v(drain2n)) / (v(outp) + v(outn))
wrdata tv2_inner.txt tv
destroy all
alterparam inject_v2 = 0
alterparam inject_i2 = 1
reset
ac dec 1 1m 10m
let ti = (i(vinj2p) + i(vinj2n)) / (2 - i(vinj2p) - i(vinj2n))
wrdata ti2_inner.txt ti
destroy all
.endc
.end
