package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root tcl mongmrc.tcl]

# NETLISTS WITH KNOWN DEVICES
# The op-amp's nets in the two forms the loop bench meets: the schematic,
# with the CMFB as a child, and the extracted cell, flat, one device a
# finger, drain and source in either order.
set schematic {* amplifier, schematic form
.subckt amp vdd vss inp inn outp outn ib1 ib2 cmi sensep sensen
XM1 ib1 ib1 vss vss sky130_fd_pr__nfet_01v8 L=1 W=20 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' m=1
XM2 tail ib1 vss vss sky130_fd_pr__nfet_01v8 L=1 W=320 nf=32 ad='int((nf+1)/2) * W/nf * 0.29' m=1
XM3 gp inp tail vss sky130_fd_pr__nfet_01v8_lvt L=3 W=44 nf=4
XM4 gn inn tail vss sky130_fd_pr__nfet_01v8_lvt L=3 W=44 nf=4
XM5 gp cmi lsp vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=160 nf=16
XM6 gn cmi lsn vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=160 nf=16
XR1 lsp vdd vss sky130_fd_pr__res_high_po W=1.41 L=13.1 mult=1 m=1
XM11 outp ib2 vss vss sky130_fd_pr__nfet_01v8 L=1 W=80 nf=8
XM12 outn ib2 vss vss sky130_fd_pr__nfet_01v8 L=1 W=80 nf=8
XM29 repsink ib2 vss vss sky130_fd_pr__nfet_01v8 L=1 W=8 nf=1
x1 vdd vss sensep sensen ib1 cmi sense
.ends

.subckt sense vdd vss outp outn nbias cmo
XM1 cmo avg tailp vss sky130_fd_pr__nfet_01v8_lvt L=1 W=20 nf=2
XM3 tailp nbias vss vss sky130_fd_pr__nfet_01v8 L=1 W=20 nf=2
XM6 tailn nbias vss vss sky130_fd_pr__nfet_01v8 L=1 W=20 nf=2
XM4 cmo cmo src1 vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=20 nf=2
.ends
}

set extracted {* amplifier, extracted
.subckt amp vdd vss inp inn outp outn ib1 ib2 cmi sensep sensen
X0 vss ib1 tail vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=1
X1 tail ib1 vss vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29
+ as=1.45 ps=10.29 w=10 l=1
X2 ib1 ib1 vss vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=1
X3 outp ib2 vss vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=2.9 ps=20.58 w=10 l=1
X4 vss ib2 outn vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=1
X5 lsp cmi gp vdd sky130_fd_pr__pfet_01v8_lvt ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=1
X6 gn cmi lsn vdd sky130_fd_pr__pfet_01v8_lvt ad=1.45 pd=10.29 as=2.9 ps=20.58 w=10 l=1
X7 x1_tailp ib1 vss vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=2.9 ps=20.58 w=10 l=1
X8 vss ib1 x1_tailn vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=2.9 ps=20.58 w=10 l=1
X9 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=2.9 pd=20.58 as=158.34 ps=1.12564k w=10 l=1
X10 net_104_795_120_79 x1_src2 vss sky130_fd_pr__res_high_po_1p41 l=37.87
X11 repsink ib2 vss vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=8 l=1
X12 tail inn gn vss sky130_fd_pr__nfet_01v8_lvt ad=3.19 pd=22.58 as=1.595 ps=11.29 w=11 l=3
.ends amp
}

proc found {text} {
    set groups [mongmrc::device_groups [mongmrc::mos_devices $text amp] \
        [dict get $mongmrc::headroom_groups mongmrc_ota]]
    set names {}
    dict for {group members} $groups {
        lappend names $group [lsort [lmap device $members {dict get $device instance}]]
    }
    return $names
}

test headroom-schematic {the schematic's groups, the CMFB tails found in its child} -body {
    found $schematic
} -result {tail xm2.msky130_fd_pr__nfet_01v8 {stage-2 sinks} {xm11.msky130_fd_pr__nfet_01v8 xm12.msky130_fd_pr__nfet_01v8} {stage-1 loads} {xm5.msky130_fd_pr__pfet_01v8_lvt xm6.msky130_fd_pr__pfet_01v8_lvt} {CMFB tails} {x1.xm3.msky130_fd_pr__nfet_01v8 x1.xm6.msky130_fd_pr__nfet_01v8}}

test headroom-extracted {the extracted cell's fingers, drain and source in either order} -body {
    found $extracted
} -result {tail {x0.msky130_fd_pr__nfet_01v8 x1.msky130_fd_pr__nfet_01v8} {stage-2 sinks} {x3.msky130_fd_pr__nfet_01v8 x4.msky130_fd_pr__nfet_01v8} {stage-1 loads} {x5.msky130_fd_pr__pfet_01v8_lvt x6.msky130_fd_pr__pfet_01v8_lvt} {CMFB tails} {x7.msky130_fd_pr__nfet_01v8 x8.msky130_fd_pr__nfet_01v8}}

test headroom-child-nets {a child's own nets carry its path, its ports the parent's nets} -body {
    set device [lsearch -inline -index 1 -exact [lmap device [mongmrc::mos_devices $schematic amp] \
        {list [dict get $device d] [dict get $device instance] [dict get $device g] [dict get $device s]}] \
        x1.xm3.msky130_fd_pr__nfet_01v8]
} -result {x1.tailp x1.xm3.msky130_fd_pr__nfet_01v8 ib1 vss}

test headroom-missing-group {a netlist without CMFB tails fails} -body {
    found [regsub -all -line {^X[78] .*$} $extracted ""]
} -returnCodes error -result {no device found for CMFB tails (nfet, gate ib1, channel x1[._]tail[pn] and vss)}

test headroom-missing-cell {a netlist without the cell fails} -body {
    mongmrc::mos_devices $extracted mongmrc_ota
} -returnCodes error -result {the netlist holds no subcircuit mongmrc_ota}

test headroom-open-subcircuit {a subcircuit without .ends fails} -body {
    mongmrc::mos_devices [string map {".ends amp" ""} $extracted] amp
} -returnCodes error -result {subcircuit amp has no .ends}

test headroom-port-count {a child called with the wrong number of nets fails} -body {
    mongmrc::mos_devices [string map {"ib1 cmi sense\n" "cmi sense\n"} $schematic] amp
} -returnCodes error -match glob -result {x1 gives sense 5 nets for 6 ports}

test headroom-built-cells {every group is found in the built schematics of the op-amp and the bias block} -body {
    set counts {}
    foreach cell {mongmrc_ota mongmrc_bias} {
        set channel [open [file join $root build xschem $cell.spice]]
        set text [read $channel]
        close $channel
        dict for {group members} [mongmrc::device_groups [mongmrc::mos_devices $text $cell] \
                [dict get $mongmrc::headroom_groups $cell]] {
            lappend counts $group [llength $members]
        }
    }
    set counts
} -result {tail 1 {stage-2 sinks} 2 {stage-1 loads} 2 {CMFB tails} 2 {PMOS mirror outputs} 4 {reference stack} 1 {sink stack} 1}

# MARGINS

set readings {
    {tail x0 0.30 0.10}
    {tail x1 -0.25 0.10}
    {loads x5 -0.50 0.20}
    {loads x6 0.60 0.15}
}

test headroom-worst {the smallest |Vds| - Vdsat, each group and overall} -body {
    set result [mongmrc::headroom $readings]
    list [format %.3f [dict get $result groups tail margin]] [dict get $result groups tail device] \
        [format %.3f [dict get $result groups loads margin]] [dict get $result groups loads device] \
        [dict get $result worst group] [dict get $result worst device] [format %.3f [dict get $result worst margin]]
} -result {0.150 x1 0.300 x5 tail x1 0.150}

test headroom-worst-reversed {the same worst in the reverse order} -body {
    set result [mongmrc::headroom [lreverse $readings]]
    list [format %.3f [dict get $result groups tail margin]] [dict get $result groups tail device] \
        [format %.3f [dict get $result groups loads margin]] [dict get $result groups loads device] \
        [dict get $result worst group] [dict get $result worst device] [format %.3f [dict get $result worst margin]]
} -result {0.150 x1 0.300 x5 tail x1 0.150}

test headroom-triode {a device in triode gives a negative margin} -body {
    format %.3f [dict get [mongmrc::headroom {{tail x0 0.03 0.10}}] worst margin]
} -result -0.070

test headroom-keeps-reading {the worst device keeps its own vds and vdsat} -body {
    set worst [dict get [mongmrc::headroom $readings] worst]
    list [dict get $worst vds] [dict get $worst vdsat]
} -result {-0.25 0.10}

test headroom-empty {no readings fail} -body {
    mongmrc::headroom {}
} -returnCodes error -result {no device readings}

test headroom-garbled {a reading that is no number fails} -body {
    mongmrc::headroom {{tail x0 0.30 0.10} {tail x1 nan 0.10}}
} -returnCodes error -result {reading of x1 is not a voltage: nan}

test headroom-short {a reading without vdsat fails} -body {
    mongmrc::headroom {{tail x0 0.30}}
} -returnCodes error -match glob -result {device reading needs*}

test headroom-no-vdsat {a zero vdsat fails} -body {
    mongmrc::headroom {{tail x0 0.30 0}}
} -returnCodes error -result {vdsat of x0 is 0}

# NAMES IN NGSPICE
# The names that the bench asks for, on the kit's nfet in a child cell, once
# in each orientation, 0.5 V across the channel.
test headroom-ngspice-names {both orientations read 0.5 V across the channel and the same margin} -body {
    set cells {* naming
.subckt pair d s vss
X5 d g s vss sky130_fd_pr__nfet_01v8 w=10 l=1
X6 s g d vss sky130_fd_pr__nfet_01v8 w=10 l=1
vg g vss 0.7
.ends
.subckt wrap d s vss
xinner d s vss pair
.ends
}
    set names {}
    foreach device [mongmrc::mos_devices $cells wrap] {
        lappend names "@m.xdut.[dict get $device instance]"
    }
    set kit [file join $env(PDK_ROOT) $env(PDK) libs.tech combined sky130.lib.spice]
    set folder [file join $root build tests headroom]
    file mkdir $folder
    set prints [lmap name $names {string cat "print $name\[vds\] $name\[vdsat\] >> values.txt"}]
    set channel [open [file join $folder run.sp] w]
    puts $channel [join [list "* headroom names" ".lib $kit tt" $cells \
        "xdut d 0 0 wrap" "vd d 0 0.5" ".control" "op" {*}$prints ".endc" ".end"] \n]
    close $channel
    file delete [file join $folder values.txt]
    exec sh -c "cd '$folder' && ngspice -b run.sp > run.log 2>&1"
    set channel [open [file join $folder values.txt]]
    set values [mongmrc::printed_values [string tolower [read $channel]]]
    close $channel
    set readings {}
    foreach name $names {
        lappend readings [list pair $name [dict get $values "$name\[vds\]"] [dict get $values "$name\[vdsat\]"]]
    }
    set result [mongmrc::headroom $readings]
    lassign $readings first second
    list [llength $readings] \
        [expr {abs(abs([lindex $first 2]) - 0.5) < 0.002 && abs(abs([lindex $second 2]) - 0.5) < 0.002}] \
        [expr {[lindex $first 2] * [lindex $second 2] < 0}] \
        [expr {abs([lindex $first 3] - [lindex $second 3]) < 1e-6}] \
        [expr {[dict get $result worst margin] > 0.2 && [dict get $result worst margin] < 0.48}]
} -result {2 1 1 1 1}

cleanupTests
