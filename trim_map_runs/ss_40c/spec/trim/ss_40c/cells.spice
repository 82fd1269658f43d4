* The cells of bench trim
* mongmrc_ota, extracted by Magic
.subckt mongmrc_ota vdd vss
.ends mongmrc_ota
* mongmrc_bias
.subckt mongmrc_bias vdd vss
.ends
