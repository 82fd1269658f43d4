source [file join [file dirname [info script]] .. tcl mongmrc.tcl]

# LOOP DECK
# The core of the macro with each section's stage-2 drains, join and sense
# inputs apart. The Miller banks stay on the drain side. On the join side they
# would close a loop from the sense through the CMFB, stage 1 and Cc back to
# the join that bypasses stage 2, and the loop gain read there carries a
# right-half-plane pole (about 5 kHz at tt), so it has no margin to read.
set loop_deck {
.param tc1 = 7 tcc = 3 drive = 1
.param inject_v1 = 0 inject_i1 = 0 inject_v2 = 0 inject_i2 = 0
.param join1 = 1m hold1 = 1e-18 join2 = 1m hold2 = 1e-18
vsigp sigp 0 dc {vdd / 2} ac {0.5 * drive}
vsign sign 0 dc {vdd / 2} ac {0.5 * drive} 180
vpdrv pdrv 0 0

xdut vdd 0 inp inn outp outn vcm ibias pd tc1_3 tc1_2 tc1_1 tc1_0 tcc_2 tcc_1 tcc_0
+ midp midn drain1p drain1n sense1p sense1n drain2p drain2n sense2p sense2n mongmrc_core

* INJECTION
* Equal sources on both sides inject in common mode only. The series sources
* carry the voltage injection and read the currents of the current injection.
vinj1p midp drain1p dc 0 ac {inject_v1}
vinj1n midn drain1n dc 0 ac {inject_v1}
iinj1p 0 midp dc 0 ac {inject_i1}
iinj1n 0 midn dc 0 ac {inject_i1}
vinj2p outp drain2p dc 0 ac {inject_v2}
vinj2n outn drain2n dc 0 ac {inject_v2}
iinj2p 0 outp dc 0 ac {inject_i2}
iinj2n 0 outn dc 0 ac {inject_i2}

* SENSE JOIN
* The sense inputs draw no DC current, so a large join resistor with a large
* capacitor holds them at their operating point in AC. That opens the CMFB
* path alone and leaves the inner loop through R2 and the tail to be read.
rjoin1p midp sense1p {join1}
rjoin1n midn sense1n {join1}
chold1p sense1p 0 {hold1}
chold1n sense1n 0 {hold1}
rjoin2p outp sense2p {join2}
rjoin2n outn sense2n {join2}
chold2p sense2p 0 {hold2}
chold2n sense2n 0 {hold2}

.save v(midp) v(midn) v(outp) v(outn) v(xdut.xbq1.xp) v(xdut.xbq1.xn) v(xdut.xbq2.xp) v(xdut.xbq2.xn)
.save v(xdut.xbq1.mp) v(xdut.xbq1.mn) v(xdut.xbq2.mp) v(xdut.xbq2.mn) v(drain1p) v(drain1n) v(drain2p) v(drain2n)
.save i(vinj1p) i(vinj1n) i(vinj2p) i(vinj2n) i(vsup)

.control
set wr_singlescale

* OPERATING POINT
op
let out1_cm_v = (v(midp) + v(midn)) / 2
let out2_cm_v = (v(outp) + v(outn)) / 2
let stage1_cm1_v = (v(xdut.xbq1.mp) + v(xdut.xbq1.mn)) / 2
let stage1_cm2_v = (v(xdut.xbq2.mp) + v(xdut.xbq2.mn)) / 2
let supply_ua = -i(vsup) * 1e6
print out1_cm_v out2_cm_v stage1_cm1_v stage1_cm2_v supply_ua > loop_op.txt
destroy all

* OP-AMP GAIN AT EVERY MILLER CODE
foreach code 0 1 2 3 4 5 6 7
  alterparam tcc = $code
  reset
  ac dec 20 10 1g
  let dm1 = (v(midp) - v(midn)) / (v(xdut.xbq1.xp) - v(xdut.xbq1.xn))
  let dm2 = (v(outp) - v(outn)) / (v(xdut.xbq2.xp) - v(xdut.xbq2.xn))
  wrdata dm1_{$code}.txt dm1
  wrdata dm2_{$code}.txt dm2
  destroy all
end

* COMMON-MODE LOOP, FIRST AND LAST MILLER CODE
* tv = -v(drain)/v(join) under the voltage injection, ti = -i(drain to
* join)/i(into the join) under the current injection, both in common mode.
alterparam drive = 0
foreach code 0 7
  alterparam tcc = $code
  alterparam inject_v1 = 1
  reset
  ac dec 20 10 1g
  let tv = -(v(drain1p) + v(drain1n)) / (v(midp) + v(midn))
  wrdata tv1_{$code}.txt tv
  destroy all
  alterparam inject_v1 = 0
  alterparam inject_i1 = 1
  reset
  ac dec 20 10 1g
  let ti = (i(vinj1p) + i(vinj1n)) / (2 - i(vinj1p) - i(vinj1n))
  wrdata ti1_{$code}.txt ti
  destroy all
  alterparam inject_i1 = 0
  alterparam inject_v2 = 1
  reset
  ac dec 20 10 1g
  let tv = -(v(drain2p) + v(drain2n)) / (v(outp) + v(outn))
  wrdata tv2_{$code}.txt tv
  destroy all
  alterparam inject_v2 = 0
  alterparam inject_i2 = 1
  reset
  ac dec 20 10 1g
  let ti = (i(vinj2p) + i(vinj2n)) / (2 - i(vinj2p) - i(vinj2n))
  wrdata ti2_{$code}.txt ti
  destroy all
  alterparam inject_i2 = 0
end

* INNER LOOP, SENSE HELD
alterparam tcc = 3
alterparam join1 = 1g
alterparam hold1 = 1k
alterparam inject_v1 = 1
reset
ac dec 1 1m 10m
let tv = -(v(drain1p) + v(drain1n)) / (v(midp) + v(midn))
wrdata tv1_inner.txt tv
destroy all
alterparam inject_v1 = 0
alterparam inject_i1 = 1
reset
ac dec 1 1m 10m
let ti = (i(vinj1p) + i(vinj1n)) / (2 - i(vinj1p) - i(vinj1n))
wrdata ti1_inner.txt ti
destroy all
alterparam inject_i1 = 0
alterparam join1 = 1m
alterparam hold1 = 1e-18
alterparam join2 = 1g
alterparam hold2 = 1k
alterparam inject_v2 = 1
reset
ac dec 1 1m 10m
let tv = -(v(drain2p) + v(drain2n)) / (v(outp) + v(outn))
wrdata tv2_inner.txt tv
destroy all
alterparam inject_v2 = 0
alterparam inject_i2 = 1
reset
ac dec 1 1m 10m
let ti = (i(vinj2p) + i(vinj2n)) / (2 - i(vinj2p) - i(vinj2n))
wrdata ti2_inner.txt ti
destroy all
.endc}

# HEADROOM PLACES
set placements {
    {xdut.xcore.xbq1.xota mongmrc_ota {section 1}}
    {xdut.xcore.xbq2.xota mongmrc_ota {section 2}}
    {xdut.xcore.xbias mongmrc_bias bias}
}

proc data {name} {
    return [mongmrc::read_columns [file join [mongmrc::setting DIR] $name.txt] 3]
}


# Operating point of the macro with the reference 1.3 times its own
# (a second PTAT source of 3 uA at 27 C beside the fixture's) and both inputs
# 0.1 V below vcm. Returns rows of group, device, vds and vdsat.
proc headroom_readings {placements} {
    set netlist [mongmrc::slurp [mongmrc::setting NETLIST]]
    set devices {}
    set prints {}
    foreach placement $placements {
        lassign $placement path cell label
        set groups [dict get $mongmrc::headroom_groups $cell]
        dict for {group members} [mongmrc::device_groups [mongmrc::mos_devices $netlist $cell] $groups] {
            foreach device $members {
                set name "@m.$path.[dict get $device instance]"
                lappend devices [list "$label $group" $name]
                lappend prints "print $name\[vds\] $name\[vdsat\] >> headroom.txt"
            }
        }
    }
    file delete [file join [mongmrc::setting DIR] headroom.txt]
    set text [join [list [mongmrc::deck_head "mongmrc headroom"] \
        ".param tc1 = 7 tcc = 3" \
        "bihigh refsup ibias i = 3u * (temper + 273.15) / 300.15" \
        "vsigp sigp 0 {vdd / 2 - 0.1}" "vsign sign 0 {vdd / 2 - 0.1}" "vpdrv pdrv 0 0" \
        ".control" "op" {*}$prints ".endc"] \n]
    mongmrc::simulate headroom $text
    set values [mongmrc::printed_values [string tolower [mongmrc::slurp [file join [mongmrc::setting DIR] headroom.txt]]]]
    set readings {}
    foreach device $devices {
        lassign $device group name
        set reading [list $group $name]
        foreach parameter {vds vdsat} {
            set key [string tolower "$name\[$parameter\]"]
            if {![dict exists $values $key]} {
                error "the operating point gives no $parameter for $name"
            }
            lappend reading [dict get $values $key]
        }
        lappend readings $reading
    }
    return $readings
}

mongmrc::main {
    mongmrc::simulate loop [join [list [mongmrc::deck_includes "mongmrc loops: op-amp gain in the closed sections at every Miller code, common-mode loop by double injection at the op-amp outputs"] $loop_deck] \n]

    # OPERATING POINT
    set point [mongmrc::printed_values [mongmrc::slurp [file join [mongmrc::setting DIR] loop_op.txt]]]
    foreach name {out1_cm_v out2_cm_v stage1_cm1_v stage1_cm2_v} {
        if {![dict exists $point $name]} {
            error "the operating point gives no $name"
        }
        mongmrc::figure $name [dict get $point $name]
    }
    mongmrc::note "filter supply current [dict get $point supply_ua] uA"

    # OP-AMP GAIN
    set worst_dm ""
    for {set code 0} {$code < 8} {incr code} {
        foreach section {1 2} {
            set dm [dict get [mongmrc::rows_margin [data dm${section}_$code]] margin_deg]
            mongmrc::note "tcc $code section $section: dm $dm deg"
            if {$worst_dm eq "" || $dm < $worst_dm} {set worst_dm $dm}
        }
    }
    foreach section {1 2} {
        mongmrc::figure wu${section}_mhz [expr {[dict get [mongmrc::rows_margin [data dm${section}_3]] unity_hz] / 1e6}]
    }
    mongmrc::figure pm_dm_deg $worst_dm

    # COMMON-MODE LOOP
    set worst_cm ""
    foreach code {0 7} {
        foreach section {1 2} {
            set loop [mongmrc::double_injection [data tv${section}_$code] [data ti${section}_$code]]
            set reading [mongmrc::loop_margin $loop]
            mongmrc::note [format "tcc %d section %d: cm loop %.4g at %g Hz, margin %.2f deg at %.4g Hz" \
                $code $section [lindex $loop 0 1] [lindex $loop 0 0] \
                [dict get $reading margin_deg] [dict get $reading unity_hz]]
            set cm [dict get $reading margin_deg]
            if {$worst_cm eq "" || $cm < $worst_cm} {set worst_cm $cm}
        }
    }
    mongmrc::figure pm_cm_deg $worst_cm

    # The inner loop is positive feedback, so its own gain is the negative of
    # the loop gain that the double injection reads.
    set worst_inner ""
    foreach section {1 2} {
        set inner [expr {-[lindex [mongmrc::double_injection [data tv${section}_inner] [data ti${section}_inner]] 0 1]}]
        mongmrc::note "section $section: inner loop gain $inner"
        if {$worst_inner eq "" || $inner > $worst_inner} {set worst_inner $inner}
    }
    mongmrc::figure cm_inner $worst_inner

    # HEADROOM
    set headroom [mongmrc::headroom [headroom_readings $placements]]
    dict for {group entry} [dict get $headroom groups] {
        dict with entry {
            mongmrc::note [format "headroom %s: %.1f mV, worst %s (vds %.4f V, vdsat %.4f V)" \
                $group [expr {$margin * 1e3}] $device $vds $vdsat]
        }
    }
    set worst [dict get $headroom worst]
    mongmrc::note [format "headroom worst: %s, %s" [dict get $worst group] [dict get $worst device]]
    mongmrc::figure headroom_mv [expr {[dict get $worst margin] * 1e3}]
}
