mongmrc_ota block bench: loaded gain and output impedance of the op-amp in each biquad section
.include ../build/xschem/mongmrc_ota.spice

* SUPPLY AND REFERENCES
vdd vdd 0 {vdd}
vref vref 0 {vdd/2}
rvcm vref vcm 1k
vmid mid 0 {vdd/2}
vlow low 0 0

* SECTION 1
vsup1 vdd vdd1 0
iib1_1 vdd ib1_1 10u
rib1_1 vdd ib1_1 1g
iib2_1 vdd ib2_1 16u
rib2_1 vdd ib2_1 1g
rpd1 low pd1 1k
rclamp1 low clamp1 1k
xota1 vdd1 0 xp1 xn1 op1 on1 mp1 mn1 vcm ib1_1 ib2_1 pd1 clamp1 eop1 eon1 mongmrc_ota

vsp1 sp1 0 dc {vdd/2} ac 0.5
vsn1 sn1 0 dc {vdd/2} ac 0.5 180
rsp1 sp1 ip1 50
rsn1 sn1 in1 50
xr1p1 ip1 xn1 0 sky130_fd_pr__res_high_po W=1.41 L=33.5
xr1n1 in1 xp1 0 sky130_fd_pr__res_high_po W=1.41 L=33.5
xr2p1 eop1 xn1 0 sky130_fd_pr__res_high_po W=1.41 L=33.5
xr2n1 eon1 xp1 0 sky130_fd_pr__res_high_po W=1.41 L=33.5
xc1_1 xp1 xn1 sky130_fd_pr__cap_mim_m3_1 W=112.55 L=112.55
xccp1 mp1 op1 sky130_fd_pr__cap_mim_m3_1 W=140.54 L=140.54
xccn1 mn1 on1 sky130_fd_pr__cap_mim_m3_1 W=140.54 L=140.54
vop1 op1 eop1 0
von1 on1 eon1 0
iinj1 eop1 eon1 dc 0 ac 0
xrlp1 eop1 mid 0 sky130_fd_pr__res_high_po W=1.41 L=33.5
xrln1 eon1 mid 0 sky130_fd_pr__res_high_po W=1.41 L=33.5

* SECTION 2
vsup2 vdd vdd2 0
iib1_2 vdd ib1_2 10u
rib1_2 vdd ib1_2 1g
iib2_2 vdd ib2_2 15u
rib2_2 vdd ib2_2 1g
rpd2 low pd2 1k
rclamp2 low clamp2 1k
xota2 vdd2 0 xp2 xn2 op2 on2 mp2 mn2 vcm ib1_2 ib2_2 pd2 clamp2 eop2 eon2 mongmrc_ota

vsp2 sp2 0 dc {vdd/2} ac 0.5
vsn2 sn2 0 dc {vdd/2} ac 0.5 180
rsp2 sp2 ip2 50
rsn2 sn2 in2 50
xr1p2 ip2 xn2 0 sky130_fd_pr__res_high_po W=1.41 L=33.5
xr1n2 in2 xp2 0 sky130_fd_pr__res_high_po W=1.41 L=33.5
xr2p2 eop2 xn2 0 sky130_fd_pr__res_high_po W=1.41 L=33.5
xr2n2 eon2 xp2 0 sky130_fd_pr__res_high_po W=1.41 L=33.5
xc1_2 xp2 xn2 sky130_fd_pr__cap_mim_m3_1 W=72.02 L=72.02
xccp2 mp2 op2 sky130_fd_pr__cap_mim_m3_1 W=219.95 L=219.95
xccn2 mn2 on2 sky130_fd_pr__cap_mim_m3_1 W=219.95 L=219.95
vop2 op2 eop2 0
von2 on2 eon2 0
iinj2 eop2 eon2 dc 0 ac 0
xrlp2 eop2 mid 0 sky130_fd_pr__res_high_po W=1.41 L=107.3
xrln2 eon2 mid 0 sky130_fd_pr__res_high_po W=1.41 L=107.3
xclp2 eop2 0 sky130_fd_pr__cap_mim_m3_1 W=31.58 L=31.58
xcln2 eon2 0 sky130_fd_pr__cap_mim_m3_1 W=31.58 L=31.58

.control
* INPUT DRIVE
ac dec 40 10 100meg

* OUTPUT CURRENT INJECTION
alter @vsp1[acmag] = 0
alter @vsn1[acmag] = 0
alter @vsp2[acmag] = 0
alter @vsn2[acmag] = 0
alter @iinj1[acmag] = 1m
alter @iinj2[acmag] = 1m
ac dec 40 10 100meg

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

* WORST DC GAIN
let a0_2 = db(avmag[0])
if a0_2 lt a0
  let a0 = a0_2
end
echo "a0_db = $&a0"
.endc
.end
