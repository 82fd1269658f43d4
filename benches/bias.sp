mongmrc_bias block bench: mirror outputs, wake-up, clamp interval and power-down current
.include ../build/xschem/mongmrc_bias.spice

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
vblock vdd vddb 0
biref vdd ibsrc i = 10u * (temper + 273.15) / 300.15
rref vdd ibsrc 10meg
vref ibsrc ibias 0

* POWER-DOWN DRIVE
* Active at the operating point, pd raised at 1 us and released at 4 us, so the
* leakage is read after entry from full activity.
vpd pdsrc 0 pwl(0 0 1u 0 1.01u {vdd} 4u {vdd} 4.01u 0)
rpd pdsrc pd 1k

xdut vddb 0 ibias pd ib1_1 ib2_1 ib1_2 ib2_2 clamp mongmrc_bias

* OP-AMP BIAS PINS
vm11 ib1_1 d11 0
vm21 ib2_1 d21 0
vm12 ib1_2 d12 0
vm22 ib2_2 d22 0
xd11 d11 d11 0 0 sky130_fd_pr__nfet_01v8 W=10 L=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xd12 d12 d12 0 0 sky130_fd_pr__nfet_01v8 W=10 L=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xd21 d21 d21 0 0 sky130_fd_pr__nfet_01v8 W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xd22 d22 d22 0 0 sky130_fd_pr__nfet_01v8 W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
cclamp clamp 0 100f ; clamp inputs of both op-amps

.control
save vdd pd clamp i(vblock) i(vm11) i(vm21) i(vm12) i(vm22)
tran 2n 10u 0 2n

* Measure results go to a file, so that only the figures reach the log.
let half = v(vdd)[0]/2
meas tran tpd when v(pd)=half fall=1 > bias_meas.txt
meas tran tclamp when v(clamp)=half fall=1 >> bias_meas.txt
meas tran ipd avg i(vblock) from=3u to=4u >> bias_meas.txt
meas tran i11 avg i(vm11) from=9u to=10u >> bias_meas.txt
meas tran i21 avg i(vm21) from=9u to=10u >> bias_meas.txt
meas tran i12 avg i(vm12) from=9u to=10u >> bias_meas.txt
meas tran i22 avg i(vm22) from=9u to=10u >> bias_meas.txt

* WAKE-UP
* Each output is settled once its error stays under 2% of the final value.
let e11 = abs(i(vm11)/i11 - 1)
let e21 = abs(i(vm21)/i21 - 1)
let e12 = abs(i(vm12)/i12 - 1)
let e22 = abs(i(vm22)/i22 - 1)
meas tran t11 when e11=0.02 cross=last >> bias_meas.txt
meas tran t21 when e21=0.02 cross=last >> bias_meas.txt
meas tran t12 when e12=0.02 cross=last >> bias_meas.txt
meas tran t22 when e22=0.02 cross=last >> bias_meas.txt
let settle = vector(4)
let settle[0] = t11
let settle[1] = t21
let settle[2] = t12
let settle[3] = t22

* FIGURES
let ib1 = vector(2)
let ib1[0] = i11
let ib1[1] = i12
let ib1_ua = vecmin(ib1)*1e6
let ib2_1_ua = i21*1e6
let ib2_2_ua = i22*1e6
let clamp_us = (tclamp - tpd)*1e6
let tbias_us = (vecmax(settle) - tpd)*1e6
let ipd_bias_ua = abs(ipd)*1e6
print ib1_ua ib2_1_ua ib2_2_ua clamp_us tbias_us ipd_bias_ua
.endc
.end
