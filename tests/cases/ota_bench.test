package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]

# The ota bench as committed, with the op-amp swapped for an ideal model whose
# wu, pole, output resistance and DC gain are known, on the kit's typical
# resistors and capacitors.
proc run_bench {name model} {
    global root env
    set folder [file join $root build tests $name]
    file mkdir $folder
    set channel [open [file join $root benches ota.sp]]
    set text [read $channel]
    close $channel
    set include ".include ../build/xschem/mongmrc_ota.spice"
    if {[string first $include $text] < 0} {
        error "the ota bench no longer includes the op-amp netlist the test replaces"
    }
    set kit [file join $env(PDK_ROOT) $env(PDK) libs.tech combined sky130.lib.spice]
    set text [string map [list $include ".lib $kit tt\n.param vdd = 1.8\n.include $model"] $text]
    set text [string map [list "../build/" "$root/build/" "../spice/" "$root/spice/"] $text]
    set channel [open [file join $folder run.sp] w]
    puts $channel $text
    close $channel
    set output [exec sh -c "cd '$folder' && ngspice -b run.sp 2>&1"]
    set figures {}
    foreach {match name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
        dict set figures $name $value
    }
    return $figures
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

set figures [run_bench ota_model [file join $root tests cases ota_model.spice]]

test ota-wu {both sections read the model's 2.0 MHz} -body {
    list [near [dict get $figures wu1_mhz] 2.0 0.04] [near [dict get $figures wu2_mhz] 2.0 0.04]
} -result {1 1}

test ota-zo {both sections read the 400 ohm output resistance} -body {
    list [near [dict get $figures zo1_ohm] 400 20] [near [dict get $figures zo2_ohm] 400 20]
} -result {1 1}

test ota-margin {90 deg less atan(wu/p2) for the 50 MHz pole} -body {
    set expected [expr {90.0 - atan(2.0 / 50.0) * 180.0 / acos(-1.0)}]
    list [near [dict get $figures pm1_deg] $expected 1.0] [near [dict get $figures pm2_deg] $expected 1.0]
} -result {1 1}

test ota-margin-worst {the worst over sections and Miller codes is the same model margin} -body {
    set expected [expr {90.0 - atan(2.0 / 50.0) * 180.0 / acos(-1.0)}]
    near [dict get $figures pm_deg] $expected 1.0
} -result 1

test ota-gain {the DC gain of 1e5 reads 100 dB, not the gain above the first pole} -body {
    near [dict get $figures a0_db] 100.0 1.5
} -result 1

test ota-missing {a missing op-amp netlist fails the run} -body {
    run_bench ota_missing [file join $root tests cases no_such_model.spice]
} -returnCodes error -match glob -result *

cleanupTests
