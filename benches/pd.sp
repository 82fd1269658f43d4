* mongmrc power-down entered during a 0.8 Vppd 100 kHz signal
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
vsigp sigp 0 dc {vdd / 2} sin({vdd / 2} 0.2 100k)
vsign sign 0 dc {vdd / 2} sin({vdd / 2} -0.2 100k)
vpdrv pdrv 0 pwl(0 0 20u 0 20.01u {vdd})
.save i(vsup)

.control
set wr_singlescale
tran 20n 70u 0 20n
linearize i(vsup)
let supply = -i(vsup)
wrdata pd.txt supply
.endc
.end
