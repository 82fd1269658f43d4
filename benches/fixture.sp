* mongmrc bench fixture. The deck defines tc1, tcc, the signal sources vsigp, vsign, the pd drive vpdrv
* and the filter itself, xdut.

.func bit(code, k) {floor(code / pow(2, k)) - 2 * floor(code / pow(2, k + 1))}

* SUPPLY
vsup supply 0 {vdd}
rsup supply vdd 0.2

* REFERENCES
vcmsrc cmsrc 0 {vdd / 2}
rcm cmsrc vcm 1k
ccm vcm 0 1p
vrefsup refsup 0 {vdd}
* PTAT, as a radio's bias block gives it: 10 uA at 27 C
biref refsup ibias i = 10u * (temper + 273.15) / 300.15
rref refsup ibias 10meg

* TRIM CODES
vc13 c13 0 {vdd * bit(tc1, 3)}
vc12 c12 0 {vdd * bit(tc1, 2)}
vc11 c11 0 {vdd * bit(tc1, 1)}
vc10 c10 0 {vdd * bit(tc1, 0)}
vcc2 cc2 0 {vdd * bit(tcc, 2)}
vcc1 cc1 0 {vdd * bit(tcc, 1)}
vcc0 cc0 0 {vdd * bit(tcc, 0)}
rc13 c13 tc1_3 1k
rc12 c12 tc1_2 1k
rc11 c11 tc1_1 1k
rc10 c10 tc1_0 1k
rcc2 cc2 tcc_2 1k
rcc1 cc1 tcc_1 1k
rcc0 cc0 tcc_0 1k

* SOURCE AND LOAD
rsp sigp inp 50
rsn sign inn 50
rpd pdrv pd 1k
rlp outp load 25k
rln outn load 25k
clp outp 0 2p
cln outn 0 2p

