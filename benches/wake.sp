* mongmrc wake-up from power-down, most Miller and C1 charge, input common mode 0.1 V high, then 0.1 V low
.include ../build/xschem/mongmrc_ota.spice
.include ../build/xschem/mongmrc_c1bank.spice
.include ../build/xschem/mongmrc_ccbank.spice
.include ../build/xschem/mongmrc_decoder.spice
.include ../build/xschem/mongmrc_bias.spice
.include ../spice/mongmrc_biquad.spice
.include ../spice/mongmrc.spice
.include fixture.sp
xdut vdd 0 inp inn outp outn vcm ibias pd tc1_3 tc1_2 tc1_1 tc1_0 tcc_2 tcc_1 tcc_0 mongmrc

.param tc1 = 15 tcc = 7 shift = 0.1
vsigp sigp 0 {vdd / 2 + shift}
vsign sign 0 {vdd / 2 + shift}
vpdrv pdrv 0 pwl(0 {vdd} 1u {vdd} 1.01u 0)
.save v(outp) v(outn) v(xdut.xcore.clamp) v(pd) v(inp) v(inn)

.control
set wr_singlescale
tran 5n 30u 0 5n
linearize v(outp) v(outn) v(xdut.xcore.clamp) v(pd) v(inp) v(inn)
let common = (v(outp) + v(outn)) / 2
let clamp = v(xdut.xcore.clamp)
let power_down = v(pd)
let input = (v(inp) + v(inn)) / 2
wrdata wake.txt common clamp power_down input

* INPUT COMMON MODE LOW
alterparam shift = -0.1
reset
tran 5n 30u 0 5n
linearize v(outp) v(outn) v(xdut.xcore.clamp) v(pd) v(inp) v(inn)
let common = (v(outp) + v(outn)) / 2
let clamp = v(xdut.xcore.clamp)
let power_down = v(pd)
let input = (v(inp) + v(inn)) / 2
wrdata wake_low.txt common clamp power_down input
.endc
.end
