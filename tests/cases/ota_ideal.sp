mongmrc_ota bench check: the loaded-gain measurement on an ideal integrator
* IDEAL OP-AMP
* Integrator wu/s with one extra pole and a series output resistance per side.
.subckt ota_model vdd vss inp inn outp outn mp mn vcm ib1 ib2 pd clamp cmo cmi wu=2.81e6 p2=50e6 rout=400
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
rcmo cmo vss 1g
rcmi cmi vss 1g
rpd pd vss 1g
rclamp clamp vss 1g
rvdd vdd vss 1meg
.ends


* SUPPLY AND REFERENCES
.param vdd=1.8
vdd vdd 0 {vdd}
vref vref 0 {vdd/2}
rvcm vref vcm 1k
vmid mid 0 {vdd/2}
vlow low 0 0

* SECTION 1
vsup1 vdd vdd1 0
iib1_1 vdd ib1_1 10u
rib1_1 vdd ib1_1 1g
iib2_1 vdd ib2_1 19u
rib2_1 vdd ib2_1 1g
rpd1 low pd1 1k
rclamp1 low clamp1 1k
xota1 vdd1 0 xp1 xn1 op1 on1 mp1 mn1 vcm ib1_1 ib2_1 pd1 clamp1 cm1 cm1 ota_model wu=2.81e6

vsp1 sp1 0 dc {vdd/2} ac 0.5
vsn1 sn1 0 dc {vdd/2} ac 0.5 180
rsp1 sp1 ip1 50
rsn1 sn1 in1 50
r1p1 ip1 xn1 8k
r1n1 in1 xp1 8k
r2p1 eop1 xn1 8k
r2n1 eon1 xp1 8k
c1_1 xp1 xn1 25.4p
ccp1 mp1 op1 39.6p
ccn1 mn1 on1 39.6p
vop1 op1 eop1 0
von1 on1 eon1 0
iinj1 eop1 eon1 dc 0 ac 0
rlp1 eop1 mid 8k
rln1 eon1 mid 8k

* SECTION 2
vsup2 vdd vdd2 0
iib1_2 vdd ib1_2 10u
rib1_2 vdd ib1_2 1g
iib2_2 vdd ib2_2 12u
rib2_2 vdd ib2_2 1g
rpd2 low pd2 1k
rclamp2 low clamp2 1k
xota2 vdd2 0 xp2 xn2 op2 on2 mp2 mn2 vcm ib1_2 ib2_2 pd2 clamp2 cm2 cm2 ota_model wu=1.15e6

vsp2 sp2 0 dc {vdd/2} ac 0.5
vsn2 sn2 0 dc {vdd/2} ac 0.5 180
rsp2 sp2 ip2 50
rsn2 sn2 in2 50
r1p2 ip2 xn2 8k
r1n2 in2 xp2 8k
r2p2 eop2 xn2 8k
r2n2 eon2 xp2 8k
c1_2 xp2 xn2 10.4p
ccp2 mp2 op2 97p
ccn2 mn2 on2 97p
vop2 op2 eop2 0
von2 on2 eon2 0
iinj2 eop2 eon2 dc 0 ac 0
rlp2 eop2 mid 25k
rln2 eon2 mid 25k
clp2 eop2 0 2p
cln2 eon2 0 2p

.control
* INPUT DRIVE
ac dec 40 1k 100meg

* OUTPUT CURRENT INJECTION
alter @vsp1[acmag] = 0
alter @vsn1[acmag] = 0
alter @vsp2[acmag] = 0
alter @vsn2[acmag] = 0
alter @iinj1[acmag] = 1m
alter @iinj2[acmag] = 1m
ac dec 40 1k 100meg

* SOLVE vo = av*vx + zo*io, SECTION 1
let vo_a = ac1.v(op1) - ac1.v(on1)
let vx_a = ac1.v(xp1) - ac1.v(xn1)
let io_a = ac1.i(von1) - ac1.i(vop1)
let vin_a = ac1.v(sp1) - ac1.v(sn1)
let vo_b = v(op1) - v(on1)
let vx_b = v(xp1) - v(xn1)
let io_b = i(von1) - i(vop1)
let det = vx_a*io_b - vx_b*io_a
let av = (vo_a*io_b - vo_b*io_a)/det
let zo = (vx_a*vo_b - vx_b*vo_a)/det
let avmag = mag(av)
let margin = 180 + 180/pi*cph(av)
let zomag = mag(zo)
let filt = db(vo_a/vin_a)
let filtrel = filt - filt[0]
meas ac wu when avmag=1 fall=1 > /dev/null
meas ac pm find margin when avmag=1 fall=1 > /dev/null
meas ac zo1m find zomag at=1e6 > /dev/null
meas ac f3db when filtrel=-3.0103 fall=last > /dev/null
let wu_mhz = wu/1e6
let f3db_mhz = f3db/1e6
let a0 = db(avmag[0])
echo "wu1_mhz = $&wu_mhz"
echo "zo1_ohm = $&zo1m"
echo "pm1_deg = $&pm"
echo "f3db1_mhz = $&f3db_mhz"
echo "a0_db = $&a0"
let wu1 = wu_mhz
let zo1 = zo1m
let pm1 = pm

* SOLVE vo = av*vx + zo*io, SECTION 2
let vo_a = ac1.v(op2) - ac1.v(on2)
let vx_a = ac1.v(xp2) - ac1.v(xn2)
let io_a = ac1.i(von2) - ac1.i(vop2)
let vin_a = ac1.v(sp2) - ac1.v(sn2)
let vo_b = v(op2) - v(on2)
let vx_b = v(xp2) - v(xn2)
let io_b = i(von2) - i(vop2)
let det = vx_a*io_b - vx_b*io_a
let av = (vo_a*io_b - vo_b*io_a)/det
let zo = (vx_a*vo_b - vx_b*vo_a)/det
let avmag = mag(av)
let margin = 180 + 180/pi*cph(av)
let zomag = mag(zo)
let filt = db(vo_a/vin_a)
let filtrel = filt - filt[0]
meas ac wu when avmag=1 fall=1 > /dev/null
meas ac pm find margin when avmag=1 fall=1 > /dev/null
meas ac zo1m find zomag at=1e6 > /dev/null
meas ac f3db when filtrel=-3.0103 fall=last > /dev/null
let wu_mhz = wu/1e6
let f3db_mhz = f3db/1e6
echo "wu2_mhz = $&wu_mhz"
echo "zo2_ohm = $&zo1m"
echo "pm2_deg = $&pm"
echo "f3db2_mhz = $&f3db_mhz"

* CHECK AGAINST THE MODEL
let failures = 0
let expect1 = 90 - 180/pi*atan(2.81/50)
let expect2 = 90 - 180/pi*atan(1.15/50)
let checks = vector(6)
let checks[0] = abs(wu1/2.81 - 1) lt 0.02
let checks[1] = abs(zo1/400 - 1) lt 0.05
let checks[2] = abs(pm1 - expect1) lt 1
let checks[3] = abs(wu_mhz/1.15 - 1) lt 0.02
let checks[4] = abs(zo1m/400 - 1) lt 0.05
let checks[5] = abs(pm - expect2) lt 1
let index = 0
while index < 6
  if checks[index] = 1
    echo PASS check $&index
  else
    echo FAIL check $&index
    let failures = failures + 1
  end
  let index = index + 1
end
echo section 1 reads $&wu1 MHz $&zo1 ohm $&pm1 deg against 2.81 MHz 400 ohm $&expect1 deg
echo section 2 reads $&wu_mhz MHz $&zo1m ohm $&pm deg against 1.15 MHz 400 ohm $&expect2 deg
if failures gt 0
  quit 1
end
.endc
.end
