* mongmrc output offset, stage common modes, inputs at vcm
* The stage-1 outputs are read at mp and mn, behind the nulling resistors,
* which carry no DC current. Device currents are not read, because the
* op-amp is simulated from its extracted layout.
.include ../build/xschem/mongmrc_ota.spice
.include ../build/xschem/mongmrc_c1bank.spice
.include ../build/xschem/mongmrc_ccbank.spice
.include ../build/xschem/mongmrc_decoder.spice
.include ../build/xschem/mongmrc_bias.spice
.include ../spice/mongmrc_biquad.spice
.include ../spice/mongmrc.spice
.include fixture.sp
xdut vdd 0 inp inn outp outn vcm ibias pd tc1_3 tc1_2 tc1_1 tc1_0 tcc_2 tcc_1 tcc_0 mongmrc

.param tc1 = 7 tcc = 3
vsigp sigp 0 {vdd / 2}
vsign sign 0 {vdd / 2}
vpdrv pdrv 0 0

.control
op
let vos_mv = (v(outp) - v(outn)) * 1000
let out1_cm_v = (v(xdut.midp) + v(xdut.midn)) / 2
let out2_cm_v = (v(outp) + v(outn)) / 2
let stage1_cm1_v = (v(xdut.xcore.xbq1.mp) + v(xdut.xcore.xbq1.mn)) / 2
let stage1_cm2_v = (v(xdut.xcore.xbq2.mp) + v(xdut.xcore.xbq2.mn)) / 2
let stage1_diff1_mv = (v(xdut.xcore.xbq1.mp) - v(xdut.xcore.xbq1.mn)) * 1000
let stage1_diff2_mv = (v(xdut.xcore.xbq2.mp) - v(xdut.xcore.xbq2.mn)) * 1000
let supply_ma = -i(vsup) * 1000
print vos_mv out1_cm_v out2_cm_v stage1_cm1_v stage1_cm2_v stage1_diff1_mv stage1_diff2_mv
print supply_ma
.endc
.end
