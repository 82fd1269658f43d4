package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. .. tcl trim.tcl]

set here [file dirname [file normalize [info script]]]

# MEASURING BY TABLE LOOKUP

set tables {}
set calls 0

proc load_table {name rows} {
    global tables
    dict set tables $name {}
    foreach row $rows {
        dict set tables $name [dict get $row tc1],[dict get $row tcc] $row
    }
}

proc lookup {name tc1 tcc} {
    global tables calls
    incr calls
    return [dict get $tables $name $tc1,$tcc]
}

proc trim_table {name} {
    global calls
    set calls 0
    mongmrc::tester::trim [list lookup $name]
}

# A part in closed form. The corner goes as 1/Cc(tcc) to the power 0.98
# times speed, with Cc rising 1.072 times a Miller step, the gain at 700 kHz
# rises by per_step for each C1 code above the well-shaped one (best at tcc
# 3, one code more for each Miller step), and a drooping shape pulls the
# corner down by bias per dB.
proc closed_form {speed best {per_step 0.3} {bias 0.0}} {
    set ideal [expr {-10.0 * log10(1.0 + pow(0.7, 8))}]
    set rows {}
    for {set tcc 0} {$tcc < 8} {incr tcc} {
        for {set tc1 0} {$tc1 < 16} {incr tc1} {
            set error [expr {$per_step * ($tc1 - $best - ($tcc - 3))}]
            set corner [expr {1e6 * $speed * pow(1.072, 0.98 * (3 - $tcc))}]
            if {$error < 0} {
                set corner [expr {$corner * (1.0 + $bias * $error)}]
            }
            lappend rows [dict create tc1 $tc1 tcc $tcc f3db_hz $corner \
                peaking_db [expr {max(0.0, $error)}] gain_700k_db [expr {$ideal + $error}]]
        }
    }
    return $rows
}

proc table_text {rows} {
    set lines [list "# closed-form part" "# columns: tc1 tcc f3db_hz peaking_db gain_700k_db"]
    foreach row $rows {
        lappend lines [join [dict values $row]]
    }
    return [join $lines \n]
}

proc codes {result} {
    list [dict get $result tc1] [dict get $result tcc] [dict get $result measurements] $::calls
}

# KNOWN PARTS

test trimproc-nominal {a part already at 1 MHz keeps its nominal codes} -body {
    load_table part [closed_form 1.0 7]
    codes [trim_table part]
} -result {7 3 2 2}

test trimproc-fast {a part 20% fast takes three more Miller codes} -body {
    load_table part [closed_form 1.2 7]
    codes [trim_table part]
} -result {10 6 3 3}

test trimproc-slow {a part 20% slow takes three fewer Miller codes} -body {
    load_table part [closed_form 0.8 7]
    codes [trim_table part]
} -result {4 0 2 2}

test trimproc-fast-small {a part 10% fast takes one more Miller code} -body {
    load_table part [closed_form 1.1 7]
    codes [trim_table part]
} -result {8 4 3 3}

test trimproc-shape {a part drooping at nominal codes takes a higher C1 code} -body {
    load_table part [closed_form 1.0 9]
    codes [trim_table part]
} -result {9 3 3 3}

test trimproc-peaked {a part peaked at nominal codes takes a lower C1 code} -body {
    load_table part [closed_form 1.0 5]
    codes [trim_table part]
} -result {5 3 3 3}

test trimproc-slope {a steeper gain per C1 step is found from two readings} -body {
    load_table part [closed_form 1.0 9 0.4]
    codes [trim_table part]
} -result {9 3 4 4}

test trimproc-neighbour {the neighbour step undoes a corner read through a droop} -body {
    load_table part [closed_form 1.03 12 0.3 0.05]
    set result [trim_table part]
    list {*}[codes $result] [format %.4f [expr {[dict get $result f3db_hz] / 1e6}]]
} -result {12 3 4 4 1.0300}

test trimproc-reached {the result carries the corner and gain of its codes} -body {
    load_table part [closed_form 1.2 7]
    set result [trim_table part]
    set row [lookup part 10 6]
    list [expr {[dict get $result f3db_hz] == [dict get $row f3db_hz]}] \
        [expr {[dict get $result gain_700k_db] == [dict get $row gain_700k_db]}]
} -result {1 1}

# CODE TABLES
# Each case passes within 5% of 1 MHz and within the error of the full sweep
# plus one Miller step at the codes reached.

proc corner_error {f3db_hz} {
    expr {abs($f3db_hz / $mongmrc::corner_hz - 1.0)}
}

proc miller_step {name tc1 tcc} {
    global tables
    set here [dict get $tables $name $tc1,$tcc f3db_hz]
    set steps {}
    foreach next [list [expr {$tcc - 1}] [expr {$tcc + 1}]] {
        if {[dict exists $tables $name $tc1,$next]} {
            lappend steps [expr {abs([dict get $tables $name $tc1,$next f3db_hz] - $here) / $mongmrc::corner_hz}]
        }
    }
    tcl::mathfunc::min {*}$steps
}

proc judge {file} {
    global calls
    set name [file rootname [file tail $file]]
    set rows [mongmrc::tester::read_table $file]
    load_table $name $rows
    set result [trim_table $name]
    set sweep [mongmrc::pick_codes $rows]
    set error [corner_error [dict get $result f3db_hz]]
    set sweep_error [corner_error [dict get $sweep f3db_hz]]
    set step [miller_step $name [dict get $result tc1] [dict get $result tcc]]

    set problems {}
    if {$error > 0.05} {
        lappend problems "more than 5% from 1 MHz"
    }
    if {$error > $sweep_error + $step} {
        lappend problems [format "sweep reaches %.1f%%, one step is %.1f%%" [expr {100 * $sweep_error}] [expr {100 * $step}]]
    }
    if {[dict get $result measurements] != $calls || $calls > 5} {
        lappend problems "[dict get $result measurements] measurements reported, $calls taken"
    }
    if {[llength $problems] == 0} {
        return ok
    }
    format "tc1 %d tcc %d at %.4f MHz: %s" [dict get $result tc1] [dict get $result tcc] \
        [expr {[dict get $result f3db_hz] / 1e6}] [join $problems ", "]
}

set files [lsort [glob -nocomplain -directory [file join $here trim_tables] *.txt]]

test trimproc-cases {the case tables are there} -body {
    expr {[llength $files] > 0}
} -result 1

foreach file $files {
    test trimproc-[file rootname [file tail $file]] "trim procedure on [file tail $file]" \
        -body [list judge $file] -result ok
}

# BAD MEASUREMENTS

proc reading_of {text tc1 tcc} {
    return $text
}

proc garbled_at {tcc_bad text tc1 tcc} {
    if {$tcc == $tcc_bad} {
        return $text
    }
    dict create f3db_hz 1.2e6 gain_700k_db -0.24
}

test trimproc-no-corner {a reading without f3db_hz fails} -body {
    mongmrc::tester::trim [list reading_of {gain_700k_db -0.24}]
} -returnCodes error -result {measurement at tc1 7 tcc 3 has no f3db_hz}

test trimproc-no-gain {a reading without gain_700k_db fails} -body {
    mongmrc::tester::trim [list reading_of {f3db_hz 1.0e6}]
} -returnCodes error -result {measurement at tc1 7 tcc 3 has no gain_700k_db}

test trimproc-text-corner {a corner that is not a number fails} -body {
    mongmrc::tester::trim [list reading_of {f3db_hz 1.0e6x gain_700k_db -0.24}]
} -returnCodes error -result {measurement at tc1 7 tcc 3 gives f3db_hz as "1.0e6x", not a number}

test trimproc-nan-gain {a gain of NaN fails} -body {
    mongmrc::tester::trim [list reading_of {f3db_hz 1.0e6 gain_700k_db NaN}]
} -returnCodes error -result {measurement at tc1 7 tcc 3 gives gain_700k_db as "NaN", not a number}

test trimproc-zero-corner {a corner of zero fails} -body {
    mongmrc::tester::trim [list reading_of {f3db_hz 0 gain_700k_db -0.24}]
} -returnCodes error -result {measurement at tc1 7 tcc 3 gives a corner of 0 Hz}

test trimproc-negative-corner {a negative corner fails} -body {
    mongmrc::tester::trim [list reading_of {f3db_hz -1.0e6 gain_700k_db -0.24}]
} -returnCodes error -result {measurement at tc1 7 tcc 3 gives a corner of -1.0e6 Hz}

test trimproc-not-dict {a reading that is no dict fails} -body {
    mongmrc::tester::trim [list reading_of {f3db_hz 1.0e6 gain_700k_db}]
} -returnCodes error -result {measurement at tc1 7 tcc 3 is not a dict: f3db_hz 1.0e6 gain_700k_db}

test trimproc-later {a garbled reading after the first fails too} -body {
    mongmrc::tester::trim [list garbled_at 6 {f3db_hz {} gain_700k_db -0.24}]
} -returnCodes error -match glob -result {measurement at tc1 * tcc 6 gives f3db_hz as "", not a number}

test trimproc-measure-fails {a measuring command that fails is named in the error} -body {
    mongmrc::tester::trim [list lookup no_such_part]
} -returnCodes error -match glob -result {measurement at tc1 7 tcc 3 failed: *no_such_part*}

test trimproc-no-command {no measuring command fails} -body {
    mongmrc::tester::trim {}
} -returnCodes error -result {no measuring command}

# ON THE TRANSISTORS
# The AC sweep is stood in for by the closed-form part, so that the bench's
# own procedure runs with its decks, counts and notes.

proc stand_in_sweep {name pairs} {
    global decks
    lappend decks $name
    set rows {}
    foreach pair $pairs {
        lassign $pair tc1 tcc
        lappend rows [lookup part $tc1 $tcc]
    }
    return $rows
}

proc slurp {file} {
    set channel [open $file]
    set text [read $channel]
    close $channel
    return $text
}

proc run_part {speed} {
    global decks
    set decks {}
    load_table part [closed_form $speed 7]
    set folder [makeDirectory trim_part_run]
    file delete [file join $folder bench.log]
    set saved [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) $folder
    rename mongmrc::sweep_codes sweep_codes_saved
    rename stand_in_sweep mongmrc::sweep_codes
    set status [catch {mongmrc::tester::trim_part} result]
    rename mongmrc::sweep_codes stand_in_sweep
    rename sweep_codes_saved mongmrc::sweep_codes
    unset ::env(SIGNOFF_DIR)
    array set ::env $saved
    if {$status} {
        error $result
    }
    set log [split [string trim [slurp [file join $folder bench.log]]] \n]
    return [list $result $log]
}

test trimpart-fast {a part 20% fast: one deck for each measurement, the codes kept in the log} -body {
    lassign [run_part 1.2] result log
    list [dict get $result tc1] [dict get $result tcc] [dict get $result measurements] $decks \
        [llength $log] [lindex $log 0] [lindex $log end]
} -result {10 6 3 {tester_1 tester_2 tester_3} 4 {measured tc1 7 tcc 3: 1.2000 MHz, -0.243 dB at 700 kHz} {kept tc1 10 tcc 6 after 3 measurements}}

test trimpart-fails {a failed measurement fails the bench} -body {
    load_table part {}
    rename mongmrc::sweep_codes sweep_codes_saved
    proc mongmrc::sweep_codes {name pairs} {error "ngspice failed on $name"}
    set status [catch {mongmrc::tester::trim_part} message]
    rename mongmrc::sweep_codes {}
    rename sweep_codes_saved mongmrc::sweep_codes
    list $status $message
} -result {1 {measurement at tc1 7 tcc 3 failed: ngspice failed on tester_1}}

# BAD TABLES

set good [table_text [closed_form 1.0 7]]

test table-read {a closed-form table reads back whole} -body {
    set rows [mongmrc::tester::read_table [makeFile $good table_good.txt]]
    list [llength $rows] [dict get [lindex $rows 17] tc1] [dict get [lindex $rows 17] tcc]
} -result {128 1 1}

test table-missing {a missing table fails} -body {
    mongmrc::tester::read_table [file join $here no_such_table.txt]
} -returnCodes error -match glob -result {missing code table *no_such_table.txt}

test table-no-columns {a table without its columns line fails} -body {
    mongmrc::tester::read_table [makeFile [regsub -line {^# columns:.*$} $good {}] table_headless.txt]
} -returnCodes error -match glob -result {*has no columns line before its first row}

test table-no-corner-column {a table without the corner column fails} -body {
    mongmrc::tester::read_table [makeFile [string map {f3db_hz corner_hz} $good] table_no_corner.txt]
} -returnCodes error -match glob -result {*has no f3db_hz column}

test table-garbled {a field that is not a number fails} -body {
    set lines [split $good \n]
    lset lines 10 [lreplace [lindex $lines 10] 2 2 0.98e6x]
    mongmrc::tester::read_table [makeFile [join $lines \n] table_garbled.txt]
} -returnCodes error -match glob -result {*line 11: 0.98e6x is not a number}

test table-short {a row with a field missing fails} -body {
    set lines [split $good \n]
    lset lines 5 [lrange [lindex $lines 5] 0 end-1]
    mongmrc::tester::read_table [makeFile [join $lines \n] table_short.txt]
} -returnCodes error -match glob -result {*line 6 has 4 fields for 5 columns}

test table-lacks-pair {a table without one pair fails} -body {
    set lines [split $good \n]
    mongmrc::tester::read_table [makeFile [join [lreplace $lines 40 40] \n] table_lacking.txt]
} -returnCodes error -match glob -result {*lacks tc1 6 tcc 2}

test table-twice {a pair listed twice fails} -body {
    set lines [split $good \n]
    mongmrc::tester::read_table [makeFile [join [linsert $lines 3 [lindex $lines 2]] \n] table_twice.txt]
} -returnCodes error -match glob -result {*line 4: tc1 0 tcc 0 appears twice}

test table-no-code {a code out of range fails} -body {
    set lines [split $good \n]
    lset lines 2 [lreplace [lindex $lines 2] 1 1 8]
    mongmrc::tester::read_table [makeFile [join $lines \n] table_no_code.txt]
} -returnCodes error -match glob -result {*line 3: tc1 0 tcc 8 is no code pair}

cleanupTests
