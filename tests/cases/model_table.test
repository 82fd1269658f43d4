package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. .. tcl model_table.tcl]

proc slurp {file} {
    set channel [open $file]
    set text [read $channel]
    close $channel
    return $text
}

proc value_of {text name} {
    foreach line [split $text \n] {
        if {[lindex $line 0] eq $name} {
            return [lindex $line 1]
        }
    }
    error "no $name"
}

set parameters [makeFile "# sample parameters\nr_ohm 8000\ns1.gm1_s 0.0007\ns1.c1_f.3 4.2e-11\ns1.cc_f.3 4.2e-11\ns1.zo_ohm.3 660\ns2.gm1_s 0.0007\ns2.cc_f.0 7.7e-11" sample_parameters.txt]

# A synthetic table: the corner falls 10% per Miller code, and only tc1 = 2*tcc
# has the Butterworth gain at 700 kHz.
proc synthetic {} {
    set rows {}
    for {set tcc 0} {$tcc < 8} {incr tcc} {
        for {set tc1 0} {$tc1 < 16} {incr tc1} {
            set gain [expr {$tc1 == 2 * $tcc ? -0.24 : -1.5}]
            lappend rows [dict create tc1 $tc1 tcc $tcc g0_db 0 f3db_hz [expr {1.4e6 * pow(0.9, $tcc)}] \
                peaking_db 0 atten_4mhz_db 45 gain_700k_db $gain]
        }
    }
    return $rows
}

# DRAWS

test draw-scales {a draw scales gm1 and both banks, and leaves the rest} -body {
    set out [makeFile {} draw_out.txt]
    model_table::draw $parameters $out 1
    set text [slurp $out]
    set gm1 [expr {[value_of $text s1.gm1_s] / 0.0007}]
    set cc [expr {[value_of $text s1.cc_f.3] / 4.2e-11}]
    list [expr {$gm1 != 1.0 && abs($gm1 - 1.0) < 0.05}] [expr {abs($cc - 1.0) < 0.01}] \
        [value_of $text r_ohm] [value_of $text s1.zo_ohm.3] [string match "*mismatch draw 1" [lindex [split $text \n] 0]]
} -result {1 1 8000 660 1}

test draw-sections {each section gets its own draw} -body {
    set out [makeFile {} draw_out.txt]
    model_table::draw $parameters $out 2
    set text [slurp $out]
    expr {[value_of $text s1.gm1_s] != [value_of $text s2.gm1_s]}
} -result 1

test draw-seed {the same seed gives the same draw, another seed another} -body {
    set first [makeFile {} draw_a.txt]
    set again [makeFile {} draw_b.txt]
    set other [makeFile {} draw_c.txt]
    model_table::draw $parameters $first 3
    model_table::draw $parameters $again 3
    model_table::draw $parameters $other 4
    list [expr {[slurp $first] eq [slurp $again]}] [expr {[slurp $first] eq [slurp $other]}]
} -result {1 0}

# PAGES

test grid-marks {the grid shows every corner and stars the well-shaped pairs} -body {
    set lines [model_table::grid [synthetic]]
    list [llength $lines] [string match "| 0 | 1.400* | 1.400 |*" [lindex $lines 2]] \
        [string match "| 1 | 1.260 | 1.260 | 1.260* |*" [lindex $lines 3]]
} -result {10 1 1}

test summary-picks {the summary names the sweep's pick, the procedure's and the reach} -body {
    model_table::summary [synthetic]
} -match glob -result {Nominal codes 1.021 MHz. Full sweep: tc1 6, tcc 3, 1.021 MHz.*Reach 0.670 to 1.400 MHz.}

test lookup-missing {a pair that the table lacks fails} -body {
    model_table::lookup [lrange [synthetic] 0 5] 7 3
} -returnCodes error -result {no pair tc1 7 tcc 3}

# BAD INPUT

test main-no-runs {a folder without model runs fails} -body {
    set empty [makeDirectory no_runs]
    model_table::main [list -runs $empty -out [file join $empty page.md] -cases $empty]
} -cleanup {
    removeDirectory no_runs
} -returnCodes error -match glob -result {no model bench runs under *}

test main-missing-option {a missing option fails} -body {
    model_table::main {-runs somewhere -out page.md}
} -returnCodes error -result {missing option -cases}

test main-unknown-option {an unknown option fails} -body {
    model_table::main {-runs a -out b -cases c -speed 2}
} -returnCodes error -result {unknown option -speed}

cleanupTests
