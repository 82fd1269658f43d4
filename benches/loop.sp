* mongmrc loops: op-amp gain in the closed sections at every Miller code, common-mode loops broken at cmo
.include ../build/xschem/mongmrc_ota.spice
.include ../build/xschem/mongmrc_c1bank1.spice
.include ../build/xschem/mongmrc_c1bank2.spice
.include ../build/xschem/mongmrc_ccbank1.spice
.include ../build/xschem/mongmrc_ccbank2.spice
.include ../build/xschem/mongmrc_bias.spice
.include ../spice/mongmrc_biquad.spice
.include fixture.sp

.param tc1 = 7 tcc = 3 drive = 1 break1 = 0 break2 = 0
vsigp sigp 0 dc {vdd / 2} ac {0.5 * drive}
vsign sign 0 dc {vdd / 2} ac {0.5 * drive} 180
vpdrv pdrv 0 0

* the filter, with each section's cmo-cmi link in a source
xbias vdd 0 ibias pd ib1_1 ib2_1 ib1_2 ib2_2 clamp mongmrc_bias
xbq1 vdd 0 inp inn midp midn vcm ib1_1 ib2_1 pd clamp
+ tc1_3 tc1_2 tc1_1 tc1_0 tcc_2 tcc_1 tcc_0 cmo1 cmi1 mongmrc_biquad1
xbq2 vdd 0 midp midn outp outn vcm ib1_2 ib2_2 pd clamp
+ tc1_3 tc1_2 tc1_1 tc1_0 tcc_2 tcc_1 tcc_0 cmo2 cmi2 mongmrc_biquad2
vbreak1 cmi1 cmo1 dc 0 ac {break1}
vbreak2 cmi2 cmo2 dc 0 ac {break2}
.save v(xbq1.xota.gp) v(xbq1.xota.gn) v(xbq2.xota.gp) v(xbq2.xota.gn) @m.xbq1.xota.xm8.msky130_fd_pr__pfet_01v8_lvt[id] @m.xbq2.xota.xm8.msky130_fd_pr__pfet_01v8_lvt[id]
.save v(midp) v(midn) v(outp) v(outn) v(xbq1.xp) v(xbq1.xn) v(xbq2.xp) v(xbq2.xn) v(cmo1) v(cmi1) v(cmo2) v(cmi2)

.control
set wr_singlescale

* OPERATING POINT
op
let out1_cm_v = (v(midp) + v(midn)) / 2
let out2_cm_v = (v(outp) + v(outn)) / 2
let stage1_cm1_v = (v(xbq1.xota.gp) + v(xbq1.xota.gn)) / 2
let stage1_cm2_v = (v(xbq2.xota.gp) + v(xbq2.xota.gn)) / 2
let stage2_p1_ua = @m.xbq1.xota.xm8.msky130_fd_pr__pfet_01v8_lvt[id] * 1e6
let stage2_p2_ua = @m.xbq2.xota.xm8.msky130_fd_pr__pfet_01v8_lvt[id] * 1e6
print out1_cm_v out2_cm_v stage1_cm1_v stage1_cm2_v stage2_p1_ua stage2_p2_ua
destroy all

* LOOPS AT EVERY MILLER CODE
foreach code 0 1 2 3 4 5 6 7
  alterparam tcc = $code
  alterparam drive = 1
  alterparam break1 = 0
  alterparam break2 = 0
  reset
  ac dec 20 10 1g
  let dm1 = (v(midp) - v(midn)) / (v(xbq1.xp) - v(xbq1.xn))
  let dm2 = (v(outp) - v(outn)) / (v(xbq2.xp) - v(xbq2.xn))
  wrdata dm1_{$code}.txt dm1
  wrdata dm2_{$code}.txt dm2
  destroy all
  alterparam drive = 0
  alterparam break1 = 1
  reset
  ac dec 20 10 1g
  let cm1 = -v(cmo1) / v(cmi1)
  wrdata cm1_{$code}.txt cm1
  destroy all
  alterparam break1 = 0
  alterparam break2 = 1
  reset
  ac dec 20 10 1g
  let cm2 = -v(cmo2) / v(cmi2)
  wrdata cm2_{$code}.txt cm2
  destroy all
end
.endc
.end
