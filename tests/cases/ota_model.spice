* Ideal op-amp for the ota bench's own test: an integrator wu/s with one
* extra pole p2 and a series output resistance rout per side. DC gain 1e5.
.subckt mongmrc_ota vdd vss inp inn outp outn mp mn vcm ib1 ib2 pd clamp sensep sensen wu=2.0e6 p2=50e6 rout=400
.param cint=1p rpole=1k
gint vss x inp inn {6.283185307*wu*cint}
cint x vss {cint}
rleak x vss {1e5/(6.283185307*wu*cint)}
epole y0 vss x vss 1
rpole y0 y {rpole}
cpole y vss {1/(6.283185307*p2*rpole)}
eoutp op vcm y vss 0.5
eoutn on vcm y vss -0.5
routp op outp {rout}
routn on outn {rout}
rib1 ib1 vss 60k
rib2 ib2 vss 30k
rmp mp vss 1g
rmn mn vss 1g
rsensep sensep vss 1g
rsensen sensen vss 1g
rpd pd vss 1g
rclamp clamp vss 1g
rvdd vdd vss 1meg
.ends
