* mongmrc supply power, active, no signal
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
.save i(vsup) v(supply)

.control
set wr_singlescale
tran 20n 20u 0 20n
linearize i(vsup) v(supply)
let power = -i(vsup) * v(supply)
wrdata power.txt power
.endc
.end
