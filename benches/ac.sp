* mongmrc ac response at nominal trim codes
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
vsigp sigp 0 dc {vdd / 2} ac 0.5
vsign sign 0 dc {vdd / 2} ac 0.5 180
vpdrv pdrv 0 0
.save v(outp) v(outn)

.control
set wr_singlescale
ac dec 40 1k 10meg
let gain = db(v(outp) - v(outn))
wrdata ac_response.txt gain
.endc
.end
