mongmrc_ota block bench: loaded gain, output impedance and margin of the op-amp in each section's network
.include ../build/xschem/mongmrc_ota.spice
.include ../build/xschem/mongmrc_c1bank.spice
.include ../build/xschem/mongmrc_ccbank.spice
.include ../build/xschem/mongmrc_decoder.spice
.include ../spice/mongmrc_biquad.spice

* SUPPLY AND REFERENCES
vdd vdd 0 {vdd}
vref vref 0 {vdd/2}
rvcm vref vcm 1k
vmid mid 0 {vdd/2}
vlow low 0 0

* TRIM CODES, nominal C1 code, Miller code set by the control section
.func bit(code, k) {floor(code / pow(2, k)) - 2 * floor(code / pow(2, k + 1))}
.param tcc = 3
vhigh high 0 {vdd}
rc13 low tc1_3 1k
rc12 high tc1_2 1k
rc11 high tc1_1 1k
rc10 high tc1_0 1k
vcc2 cc2 0 {vdd * bit(tcc, 2)}
vcc1 cc1 0 {vdd * bit(tcc, 1)}
vcc0 cc0 0 {vdd * bit(tcc, 0)}
rcc2 cc2 tcc_2 1k
rcc1 cc1 tcc_1 1k
rcc0 cc0 tcc_0 1k
xdec vdd 0 tcc_2 tcc_1 tcc_0 th1 th2 th3 th4 th5 th6 th7 mongmrc_decoder

* SECTION 1
vsup1 vdd vdd1 0
biib1_1 vdd ib1_1 i = 10u * (temper + 273.15) / 300.15
rib1_1 vdd ib1_1 1g
biib2_1 vdd ib2_1 i = 16u * (temper + 273.15) / 300.15
rib2_1 vdd ib2_1 1g
rpd1 low pd1 1k
rclamp1 low clamp1 1k
xota1 vdd1 0 xp1 xn1 op1 on1 mp1 mn1 vcm ib1_1 ib2_1 pd1 clamp1 eop1 eon1 mongmrc_ota

vsp1 sp1 0 dc {vdd/2} ac 0.5
vsn1 sn1 0 dc {vdd/2} ac 0.5 180
rsp1 sp1 ip1 50
rsn1 sn1 in1 50
xr1p1 ip1 xn1 0 sky130_fd_pr__res_high_po w=2.85 l=69
xr1n1 in1 xp1 0 sky130_fd_pr__res_high_po w=2.85 l=69
xr2p1 eop1 xn1 0 sky130_fd_pr__res_high_po w=2.85 l=69
xr2n1 eon1 xp1 0 sky130_fd_pr__res_high_po w=2.85 l=69
xc1_1 xp1 xn1 vdd 0 tc1_3 tc1_2 tc1_1 tc1_0 mongmrc_c1bank
+ cf={c11_cf} cu={c11_cu} w0={c11_w0} w1={c11_w1} w2={c11_w2} w3={c11_w3} nf0={c11_nf0} nf1={c11_nf1}
+ nf2={c11_nf2} nf3={c11_nf3}
xccp1 mp1 op1 vdd 0 th1 th2 th3 th4 th5 th6 th7 mongmrc_ccbank
+ cf={cc1_cf} u1={cc1_u1} u2={cc1_u2} u3={cc1_u3} u4={cc1_u4} u5={cc1_u5} u6={cc1_u6} u7={cc1_u7}
+ w1={cc1_w1} w2={cc1_w2} w3={cc1_w3} w4={cc1_w4} w5={cc1_w5} w6={cc1_w6} w7={cc1_w7} nf1={cc1_nf1}
+ nf2={cc1_nf2} nf3={cc1_nf3} nf4={cc1_nf4} nf5={cc1_nf5} nf6={cc1_nf6} nf7={cc1_nf7}
xccn1 mn1 on1 vdd 0 th1 th2 th3 th4 th5 th6 th7 mongmrc_ccbank
+ cf={cc1_cf} u1={cc1_u1} u2={cc1_u2} u3={cc1_u3} u4={cc1_u4} u5={cc1_u5} u6={cc1_u6} u7={cc1_u7}
+ w1={cc1_w1} w2={cc1_w2} w3={cc1_w3} w4={cc1_w4} w5={cc1_w5} w6={cc1_w6} w7={cc1_w7} nf1={cc1_nf1}
+ nf2={cc1_nf2} nf3={cc1_nf3} nf4={cc1_nf4} nf5={cc1_nf5} nf6={cc1_nf6} nf7={cc1_nf7}
vop1 op1 eop1 0
von1 on1 eon1 0
iinj1 eop1 eon1 dc 0 ac 0
* next section's input resistors
xrlp1 eop1 mid 0 sky130_fd_pr__res_high_po w=2.85 l=69
xrln1 eon1 mid 0 sky130_fd_pr__res_high_po w=2.85 l=69

* SECTION 2
vsup2 vdd vdd2 0
biib1_2 vdd ib1_2 i = 10u * (temper + 273.15) / 300.15
rib1_2 vdd ib1_2 1g
biib2_2 vdd ib2_2 i = 15u * (temper + 273.15) / 300.15
rib2_2 vdd ib2_2 1g
rpd2 low pd2 1k
rclamp2 low clamp2 1k
xota2 vdd2 0 xp2 xn2 op2 on2 mp2 mn2 vcm ib1_2 ib2_2 pd2 clamp2 eop2 eon2 mongmrc_ota

vsp2 sp2 0 dc {vdd/2} ac 0.5
vsn2 sn2 0 dc {vdd/2} ac 0.5 180
rsp2 sp2 ip2 50
rsn2 sn2 in2 50
xr1p2 ip2 xn2 0 sky130_fd_pr__res_high_po w=2.85 l=69
xr1n2 in2 xp2 0 sky130_fd_pr__res_high_po w=2.85 l=69
xr2p2 eop2 xn2 0 sky130_fd_pr__res_high_po w=2.85 l=69
xr2n2 eon2 xp2 0 sky130_fd_pr__res_high_po w=2.85 l=69
xc1_2 xp2 xn2 vdd 0 tc1_3 tc1_2 tc1_1 tc1_0 mongmrc_c1bank
+ cf={c12_cf} cu={c12_cu} w0={c12_w0} w1={c12_w1} w2={c12_w2} w3={c12_w3} nf0={c12_nf0} nf1={c12_nf1}
+ nf2={c12_nf2} nf3={c12_nf3}
xccp2 mp2 op2 vdd 0 th1 th2 th3 th4 th5 th6 th7 mongmrc_ccbank
+ cf={cc2_cf} u1={cc2_u1} u2={cc2_u2} u3={cc2_u3} u4={cc2_u4} u5={cc2_u5} u6={cc2_u6} u7={cc2_u7}
+ w1={cc2_w1} w2={cc2_w2} w3={cc2_w3} w4={cc2_w4} w5={cc2_w5} w6={cc2_w6} w7={cc2_w7} nf1={cc2_nf1}
+ nf2={cc2_nf2} nf3={cc2_nf3} nf4={cc2_nf4} nf5={cc2_nf5} nf6={cc2_nf6} nf7={cc2_nf7}
xccn2 mn2 on2 vdd 0 th1 th2 th3 th4 th5 th6 th7 mongmrc_ccbank
+ cf={cc2_cf} u1={cc2_u1} u2={cc2_u2} u3={cc2_u3} u4={cc2_u4} u5={cc2_u5} u6={cc2_u6} u7={cc2_u7}
+ w1={cc2_w1} w2={cc2_w2} w3={cc2_w3} w4={cc2_w4} w5={cc2_w5} w6={cc2_w6} w7={cc2_w7} nf1={cc2_nf1}
+ nf2={cc2_nf2} nf3={cc2_nf3} nf4={cc2_nf4} nf5={cc2_nf5} nf6={cc2_nf6} nf7={cc2_nf7}
vop2 op2 eop2 0
von2 on2 eon2 0
iinj2 eop2 eon2 dc 0 ac 0
* the macro's output load, 25 kohm and 2 pF per side
xrlp2 eop2 mid 0 sky130_fd_pr__res_high_po w=1.41 l=107.3
xrln2 eon2 mid 0 sky130_fd_pr__res_high_po w=1.41 l=107.3
xclp2 eop2 0 sky130_fd_pr__cap_mim_m3_1 w=31.58 l=31.58
xcln2 eon2 0 sky130_fd_pr__cap_mim_m3_1 w=31.58 l=31.58

.control
set pm_worst = 1000
set a0_worst = 1000

* MILLER CODES: nominal first, then both ends
foreach code 3 0 7
  alterparam tcc = $code
  reset

  * input drive
  alter @vsp1[acmag] = 0.5
  alter @vsn1[acmag] = 0.5
  alter @vsp2[acmag] = 0.5
  alter @vsn2[acmag] = 0.5
  alter @iinj1[acmag] = 0
  alter @iinj2[acmag] = 0
  ac dec 40 10 100meg
  set drive = $curplot

  * output current injection
  alter @vsp1[acmag] = 0
  alter @vsn1[acmag] = 0
  alter @vsp2[acmag] = 0
  alter @vsn2[acmag] = 0
  alter @iinj1[acmag] = 1m
  alter @iinj2[acmag] = 1m
  ac dec 40 10 100meg

  * solve vo = av*vx + zo*io in each section
  foreach section 1 2
    let vo_a = {$drive}.v(op$section) - {$drive}.v(on$section)
    let vx_a = {$drive}.v(xp$section) - {$drive}.v(xn$section)
    let io_a = {$drive}.i(von$section) - {$drive}.i(vop$section)
    let vin_a = {$drive}.v(sp$section) - {$drive}.v(sn$section)
    let vo_b = v(op$section) - v(on$section)
    let vx_b = v(xp$section) - v(xn$section)
    let io_b = i(von$section) - i(vop$section)
    let det = vx_a*io_b - vx_b*io_a
    let av = (vo_a*io_b - vo_b*io_a)/det
    let zo = (vx_a*vo_b - vx_b*vo_a)/det
    let avmag = mag(av)
    let margin = 180 + 180/pi*cph(av)
    meas ac pm find margin when avmag=1 fall=1 > /dev/null
    if pm < $pm_worst
      set pm_worst = "$&pm"
    end
    if $code = 3
      let zomag = mag(zo)
      let filt = db(vo_a/vin_a)
      let filtrel = filt - filt[0]
      meas ac wu when avmag=1 fall=1 > /dev/null
      meas ac zo1m find zomag at=1e6 > /dev/null
      meas ac f3db when filtrel=-3.0103 fall=last > /dev/null
      let wu_mhz = wu/1e6
      let f3db_mhz = f3db/1e6
      let a0 = db(avmag[0])
      if a0 < $a0_worst
        set a0_worst = "$&a0"
      end
      echo "wu{$section}_mhz = $&wu_mhz"
      echo "zo{$section}_ohm = $&zo1m"
      echo "pm{$section}_deg = $&pm"
      echo "f3db{$section}_mhz = $&f3db_mhz"
    end
  end
end

* WORST MARGIN over both sections and Miller codes 0, 3 and 7
echo "pm_deg = $pm_worst"
echo "a0_db = $a0_worst"
.endc
.end
