package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root tcl trim_map.tcl]

# HAND-WRITTEN RUNS
# Two conditions. tt has points at -5, 25, 27 and 40 C, the last without its
# table. ss has points at 25, 27 and 40 C, the last with a garbled table. At
# every good point the pick of 27 C lies elsewhere in the table than the
# point's own pick, so the two columns differ.
set cases [file join $root tests cases trim_map]
set config [file join $cases map.toml]

# The run folders are kept as one text file and written out here, each file
# below its "--- file" line.
proc unpack_runs {source target} {
    set channel [open $source]
    set lines [split [read $channel] \n]
    close $channel
    if {[lindex $lines end] eq ""} {
        set lines [lrange $lines 0 end-1]
    }
    set name ""
    set body {}
    foreach line [concat $lines [list "--- file"]] {
        if {[string match "--- file*" $line]} {
            if {$name ne ""} {
                set path [file join $target $name]
                file mkdir [file dirname $path]
                set out [open $path w]
                puts -nonewline $out [join $body \n]\n
                close $out
            }
            set name [string trim [string range $line 8 end]]
            set body {}
        } elseif {$name ne ""} {
            lappend body $line
        }
    }
}
set runs [file join [temporaryDirectory] trim_map_runs]
file delete -force $runs
unpack_runs [file join $cases runs.txt] $runs
set points {tt_27c ss_25c tt_40c tt_m5c ss_27c tt_25c ss_40c}

proc rows {map label} {
    lmap row [dict get $map $label rows] {
        if {[dict get $row status] eq "ok"} {
            list [dict get $row temp] [dict get $row tc1] [dict get $row tcc] \
                [trim_map::mhz [dict get $row f3db_hz]] [trim_map::mhz [dict get $row part_hz]]
        } else {
            list [dict get $row temp] [dict get $row reason]
        }
    }
}

# CONFIGURATION

test map-corners {the corners of a configuration, other tables skipped} -body {
    set corners [trim_map::corners $config]
    list [dict size $corners] [dict get $corners ss_27c] [dict get $corners tt_m5c temp]
} -result {8 {name ss_27c process ss vdd 1.62 temp 27 res high cap high} -5}

test map-conditions {conditions in the order of their first point, sorted by temperature} -body {
    dict map {label members} [trim_map::conditions [trim_map::corners $config] $points] {
        lmap member $members {lindex $member 0}
    }
} -result {{tt, 1.80 V} {tt_m5c tt_25c tt_27c tt_40c} {ss, R and C high, 1.62 V} {ss_25c ss_27c ss_40c}}

test map-unknown-point {a point that is no corner fails} -body {
    trim_map::conditions [trim_map::corners $config] {tt_27c ff_27c}
} -returnCodes error -result {point ff_27c is no corner of the configuration}

# POINTS

test map-point {the pick, its corner and the netlists of one point} -body {
    set point [trim_map::read_point $runs tt_25c]
    list [dict get $point status] [dict get $point tc1] [dict get $point tcc] [dict get $point f3db_hz] \
        [dict get $point netlists]
} -result {ok 5 3 998000.0 {{mongmrc_ota extracted by Magic} mongmrc_bias}}

test map-missing-table {a point without its table is recorded as failed} -body {
    trim_map::read_point $runs tt_40c
} -result {status failed reason {missing trim_table.txt}}

test map-garbled-table {a point with a garbled table is recorded as failed} -body {
    trim_map::read_point $runs ss_40c
} -result {status failed reason {garbled line in trim_table.txt: 4 2 -0.02 nan 0.00 46.9}}

test map-missing-point {a point that was never run is an error} -body {
    trim_map::read_point $runs tt_85c
} -returnCodes error -match glob -result {missing point tt_85c: no run in *}

test map-disagreeing-figures {figures that disagree with the table fail the point} -setup {
    set copy [makeDirectory map_copy]
    file copy -force [file join $runs tt_25c] $copy
    makeFile "f3db_mhz = 1.01\ncode_c1 = 5\ncode_cc = 3\n" command.log [file join $copy tt_25c spec trim tt_25c]
} -body {
    trim_map::read_point $copy tt_25c
} -cleanup {
    removeDirectory map_copy
} -result {status failed reason {the printed figures disagree with the table and the pick}}

# THE MAP

test map-rows {each row's pick, trimmed corner and the 27 C part read at 6/3 and 4/2} -body {
    set map [trim_map::build [trim_map::corners $config] $points $runs]
    list [dict get $map {tt, 1.80 V} part] [rows $map {tt, 1.80 V}] \
        [dict get $map {ss, R and C high, 1.62 V} part] [rows $map {ss, R and C high, 1.62 V}]
} -result {{6 3} {{-5 7 3 1.000 1.040} {25 5 3 0.998 1.010} {27 6 3 1.002 1.002} {40 {missing trim_table.txt}}} {4 2} {{25 3 2 0.995 1.020} {27 4 2 1.005 1.005} {40 {garbled line in trim_table.txt: 4 2 -0.02 nan 0.00 46.9}}}}

test map-no-reference {a condition without its 27 C point is an error} -body {
    trim_map::build [trim_map::corners $config] {tt_25c tt_m5c} $runs
} -returnCodes error -result {condition tt, 1.80 V has no point at 27 C}

test map-missing-in-build {the map stops at a point that was never run} -body {
    trim_map::build [trim_map::corners $config] {tt_27c tt_85c} $runs
} -returnCodes error -match glob -result {missing point tt_85c*}

test map-failed-reference {with the 27 C point failed, the other points stand and no part is read} -setup {
    set copy [makeDirectory map_copy]
    foreach name {tt_25c tt_27c} {
        file copy -force [file join $runs $name] [file join $runs $name.txt] $copy
    }
    file delete [file join $copy tt_27c spec trim tt_27c trim_table.txt]
} -body {
    set map [trim_map::build [trim_map::corners $config] {tt_25c tt_27c} $copy]
    set text [trim_map::markdown $map extra/trim_map.toml]
    list [dict get $map {tt, 1.80 V} part] [dict exists [lindex [dict get $map {tt, 1.80 V} rows] 0] part_hz] \
        [regexp {\| 25 \| 5 \| 3 \| 0.998 \| none \|} $text] [regexp {no part trimmed at 27 C} $text]
} -cleanup {
    removeDirectory map_copy
} -result {{} 0 1 1}

# RECORD AND PLOT

test map-markdown {the record names its generator and netlists, and keeps the failures} -body {
    set text [trim_map::markdown [trim_map::build [trim_map::corners $config] $points $runs] extra/trim_map.toml]
    list [regexp {Written by `make trim-map` \(tcl/trim_map.tcl\)} $text] \
        [regexp {on mongmrc_ota extracted by Magic, mongmrc_bias from its schematic\.} $text] \
        [regexp {\| 25 \| 5 \| 3 \| 0.998 \| 1.010 \|} $text] \
        [regexp {\| 40 \| failed: missing trim_table.txt \|} $text] \
        [regexp {\| 40 \| failed: garbled line in trim_table.txt} $text] \
        [regexp {27 C part, tc1 4 tcc 2 \(MHz\)} $text] \
        [regexp {/work|/tmp} $text]
} -result {1 1 1 1 1 1 0}

test map-plot {trimmed and 27 C part curves with both limits} -body {
    set script [trim_map::plot_script [trim_map::build [trim_map::corners $config] $points $runs] out.png]
    list [regexp {\$trimmed_0 << EOD\n-5 1.000\n25 0.998\n27 1.002\nEOD} $script] \
        [regexp {\$part_1 << EOD\n25 1.020\n27 1.005\nEOD} $script] \
        [regexp {first 0.95 to graph 1, first 0.95 nohead} $script] \
        [regexp {first 1.05 to graph 1, first 1.05 nohead} $script]
} -result {1 1 1 1}

test map-command-missing {the generator exits non-zero on a point never run and writes nothing} -setup {
    set out [file join [temporaryDirectory] map_out.md]
    file delete $out
} -body {
    set status [catch {exec tclsh [file join $root tcl trim_map.tcl] -config $config -points "tt_27c tt_85c" \
        -runs $runs -out $out -plot [file join [temporaryDirectory] map_out.png] \
        -work [file join [temporaryDirectory] map_work]} message]
    list $status [file exists $out] [string match "*missing point tt_85c*" $message]
} -result {1 0 1}

cleanupTests
