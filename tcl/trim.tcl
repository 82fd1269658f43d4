package require Tcl 8.6
source [file join [file dirname [info script]] mongmrc.tcl]

namespace eval mongmrc::tester {
    variable miller_base_pf 29.3    ;# section 1 at code 0, section 2 scales with it
    variable miller_ratio 1.076     ;# corner steps of 7.4 to 7.8% in the trim benches
    variable corner_per_wu 0.98     ;# a 5% rise of wu moves the corner 4.9%
    variable c1_per_miller 1        ;# well-shaped C1 code per Miller step
    variable gain_per_c1_db 0.3     ;# gain at 700 kHz per C1 step
}

proc mongmrc::tester::miller_pf {tcc} {
    variable miller_base_pf
    variable miller_ratio
    return [expr {$miller_base_pf * pow($miller_ratio, $tcc)}]
}

proc mongmrc::tester::clamp {code top} {
    return [expr {max(0, min($top, $code))}]
}

# One measurement of the part, checked before anything is read from it.
proc mongmrc::tester::measure {command tc1 tcc} {
    set where "measurement at tc1 $tc1 tcc $tcc"
    if {[catch {uplevel #0 [list {*}$command $tc1 $tcc]} reading]} {
        error "$where failed: $reading"
    }
    if {[catch {dict size $reading}]} {
        error "$where is not a dict: $reading"
    }
    foreach key {f3db_hz gain_700k_db} {
        if {![dict exists $reading $key]} {
            error "$where has no $key"
        }
        set value [dict get $reading $key]
        if {![string is double -strict $value] || $value != $value || abs($value) > 1e30} {
            error "$where gives $key as \"$value\", not a number"
        }
    }
    if {[dict get $reading f3db_hz] <= 0} {
        error "$where gives a corner of [dict get $reading f3db_hz] Hz"
    }
    return [dict merge $reading [dict create tc1 $tc1 tcc $tcc]]
}

# A pair measured once is not measured again, as on a tester.
proc mongmrc::tester::reading {cache_name command tc1 tcc} {
    upvar 1 $cache_name cache
    if {![dict exists $cache $tc1,$tcc]} {
        dict set cache $tc1,$tcc [measure $command $tc1 $tcc]
    }
    return [dict get $cache $tc1,$tcc]
}

# Miller code that brings a corner read at code tcc to 1 MHz. The corner
# goes as wu, so as 1/Cc, to the power corner_per_wu, and every Miller step
# multiplies Cc by miller_ratio, so the code is the log of the needed ratio.
proc mongmrc::tester::miller_code {f3db_hz tcc} {
    variable corner_per_wu
    variable miller_base_pf
    variable miller_ratio
    set target [expr {[miller_pf $tcc] * pow($f3db_hz / $mongmrc::corner_hz, 1.0 / $corner_per_wu)}]
    return [clamp [expr {round(log($target / $miller_base_pf) / log($miller_ratio))}] 7]
}

# Picks tc1 and tcc from the -3 dB frequency and the gain at 700 kHz that the
# command prefix measure returns for a code pair. Returns the codes, the
# corner and gain reached, and the number of measurements.
proc mongmrc::tester::trim {measure} {
    variable c1_per_miller
    variable gain_per_c1_db
    if {[llength $measure] == 0} {
        error "no measuring command"
    }
    set readings {}

    # NOMINAL CODES
    lassign $mongmrc::nominal - tc1_nominal - tcc_nominal
    set nominal [reading readings $measure $tc1_nominal $tcc_nominal]

    # MILLER CODE FROM THE CORNER
    set tcc [miller_code [dict get $nominal f3db_hz] $tcc_nominal]
    set tc1 [clamp [expr {$tc1_nominal + $c1_per_miller * ($tcc - $tcc_nominal)}] 15]

    # C1 CODE FROM THE 700 KHZ GAIN
    set first [reading readings $measure $tc1 $tcc]
    set first_error [mongmrc::gain_error [dict get $first gain_700k_db]]
    set tc1_second [clamp [expr {$tc1 - round($first_error / $gain_per_c1_db)}] 15]
    if {$tc1_second != $tc1} {
        set second [reading readings $measure $tc1_second $tcc]
        set second_error [mongmrc::gain_error [dict get $second gain_700k_db]]

        # The gain per C1 step runs from 0.22 to 0.42 dB over the corners, so
        # the first step can overshoot. The slope between the two readings
        # gives a better step, unless the gain does not rise with C1 as it
        # should, as when the corner sits near 700 kHz.
        set slope [expr {($second_error - $first_error) / ($tc1_second - $tc1)}]
        if {$slope > 0} {
            reading readings $measure [clamp [expr {round($tc1_second - $second_error / $slope)}] 15] $tcc
        }
    }
    set chosen ""
    foreach row [dict values $readings] {
        if {[dict get $row tcc] != $tcc} continue
        set error [expr {abs([mongmrc::gain_error [dict get $row gain_700k_db]])}]
        if {$chosen eq "" || $error < $chosen_error} {
            set chosen $row
            set chosen_error $error
        }
    }
    set tc1 [dict get $chosen tc1]

    # NEIGHBOUR TOWARDS 1 MHZ
    # The nominal corner is read through whatever shape error the part has,
    # so the Miller code may be one step out. The neighbour is tried at the
    # C1 code that keeps the shape.
    set towards [expr {[dict get $chosen f3db_hz] > $mongmrc::corner_hz ? 1 : -1}]
    set tcc_next [expr {$tcc + $towards}]
    if {$tcc_next >= 0 && $tcc_next <= 7} {
        set tc1_next [clamp [expr {$tc1 + $c1_per_miller * $towards}] 15]
        set next [reading readings $measure $tc1_next $tcc_next]
        set error_chosen [expr {abs([dict get $chosen f3db_hz] / $mongmrc::corner_hz - 1.0)}]
        set error_next [expr {abs([dict get $next f3db_hz] / $mongmrc::corner_hz - 1.0)}]
        if {$error_next < $error_chosen} {
            set chosen $next
        }
    }

    return [dict create \
        tc1 [dict get $chosen tc1] \
        tcc [dict get $chosen tcc] \
        f3db_hz [dict get $chosen f3db_hz] \
        gain_700k_db [dict get $chosen gain_700k_db] \
        measurements [dict size $readings]]
}

# ON THE TRANSISTORS

# One AC run of the whole filter for each code pair the procedure asks for,
# each in its own deck, as a tester measures the part.
proc mongmrc::tester::measure_part {tc1 tcc} {
    variable runs
    incr runs
    set row [lindex [mongmrc::sweep_codes tester_$runs [list [list $tc1 $tcc]]] 0]
    mongmrc::note [format "measured tc1 %d tcc %d: %.4f MHz, %.3f dB at 700 kHz" \
        $tc1 $tcc [expr {[dict get $row f3db_hz] / 1e6}] [dict get $row gain_700k_db]]
    return $row
}

# The trim procedure on the filter in the bench, for every bench that needs
# it trimmed. Returns what trim returns.
proc mongmrc::tester::trim_part {} {
    variable runs 0
    set result [trim mongmrc::tester::measure_part]
    mongmrc::note "kept tc1 [dict get $result tc1] tcc [dict get $result tcc] after [dict get $result measurements] measurements"
    return $result
}

# CODE TABLES

# Reads a table of every code pair, one pair a line. Lines starting with #
# are comments, and one of them names the columns ("# columns: tc1 tcc ..."),
# so tables written by the trim bench and by the model read alike.
proc mongmrc::tester::read_table {file} {
    if {![file exists $file]} {
        error "missing code table $file"
    }
    set channel [open $file]
    set lines [split [read $channel] \n]
    close $channel

    set columns {}
    set rows {}
    set seen {}
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq ""} continue
        if {[string index $line 0] eq "#"} {
            if {[regexp {^#\s*columns:\s*(.*)$} $line -> names]} {
                if {[llength $rows] > 0 || [llength $columns] > 0} {
                    error "$file line $number: columns named after the first row or twice"
                }
                set columns [regexp -all -inline {\S+} $names]
                foreach key {tc1 tcc f3db_hz peaking_db gain_700k_db} {
                    if {$key ni $columns} {
                        error "$file has no $key column"
                    }
                }
            }
            continue
        }
        if {[llength $columns] == 0} {
            error "$file has no columns line before its first row"
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $columns]} {
            error "$file line $number has [llength $fields] fields for [llength $columns] columns"
        }
        foreach field $fields {
            if {![string is double -strict $field] || $field != $field || abs($field) > 1e30} {
                error "$file line $number: $field is not a number"
            }
        }
        set row {}
        foreach key $columns field $fields {
            dict set row $key $field
        }
        set tc1 [dict get $row tc1]
        set tcc [dict get $row tcc]
        if {![string is integer -strict $tc1] || $tc1 < 0 || $tc1 > 15
                || ![string is integer -strict $tcc] || $tcc < 0 || $tcc > 7} {
            error "$file line $number: tc1 $tc1 tcc $tcc is no code pair"
        }
        if {[dict exists $seen $tc1,$tcc]} {
            error "$file line $number: tc1 $tc1 tcc $tcc appears twice"
        }
        dict set seen $tc1,$tcc 1
        lappend rows $row
    }

    for {set tcc 0} {$tcc < 8} {incr tcc} {
        for {set tc1 0} {$tc1 < 16} {incr tc1} {
            if {![dict exists $seen $tc1,$tcc]} {
                error "$file lacks tc1 $tc1 tcc $tcc"
            }
        }
    }
    return $rows
}
