package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set generator [file join $here .. .. tcl trim_table.tcl]
set values [file join $here trim_values.csv]
set report [file join $here trim_report.json]

proc slurp {file} {
    set channel [open $file]
    set text [read $channel]
    close $channel
    return $text
}

# Runs the generator and returns its page, or fails with its message.
proc generate {values_file {report_file ""}} {
    global generator report
    if {$report_file eq ""} {set report_file $report}
    set out [makeFile {} trim_table_out.md]
    if {[catch {exec tclsh $generator -values $values_file -report $report_file -out $out} message]} {
        error $message
    }
    return [slurp $out]
}

proc table_line {text corner} {
    foreach line [split $text \n] {
        if {[string match "| $corner |*" $line]} {
            return $line
        }
    }
    return ""
}

# A copy of the sample values with its corners listed the other way round.
proc reversed_values {} {
    global values
    set lines [split [string trim [slurp $values]] \n]
    set body {}
    foreach line [lrange $lines 1 end] {
        set body [linsert $body 0 $line]
    }
    makeFile [join [linsert $body 0 [lindex $lines 0]] \n] trim_values_reversed.csv
}

# TABLE

test table-row {one corner's figures, codes as integers} -body {
    table_line [generate $values] ss_hot
} -result {| ss_hot | 1 | 0 | 0.745 | 0.985 | -1.5 | 0.435 | 0.986 | 14.2 | 0.00 | 48.0 | -0.26 |}

test table-run {the page names its target, its run and its netlist} -body {
    set text [generate $values]
    list [string match "*`make trim-table`*" $text] [string match "*verdict OPEN*" $text] \
        [string match "*on mongmrc_ota extracted where the configuration gives its layout*" $text]
} -result {1 1 1}

test table-spread {untrimmed spread and worst residual, in both orders} -body {
    set forward [lindex [split [string trim [generate $values]] \n] end]
    set backward [lindex [split [string trim [generate [reversed_values]]] \n] end]
    list [expr {$forward eq $backward}] [string match "*from 0.745 to 1.341 MHz*ratio of 1.80*" $forward] \
        [string match "*largest error is 2.0%, at ff_cold*" $forward]
} -result {1 1 1}

# BAD INPUT

test table-missing {a missing values file fails} -body {
    generate [file join $here no_such_values.csv]
} -returnCodes error -match glob -result {trim_table: missing *no_such_values.csv}

test table-no-report {a missing report fails} -body {
    generate $values [file join $here no_such_report.json]
} -returnCodes error -match glob -result {trim_table: missing *no_such_report.json}

test table-garbled {a value that is not a number fails} -body {
    generate [makeFile [string map {47.9935 4x.99} [slurp $values]] trim_values_garbled.csv]
} -returnCodes error -match glob -result {trim_table: garbled line*stopband_trimmed,ss_hot*}

test table-short {a corner without one of its rows fails} -body {
    set text [regsub -line {^trim_reach_high,ff_cold,.*$} [slurp $values] {}]
    generate [makeFile $text trim_values_short.csv]
} -returnCodes error -match glob -result {trim_table: *lacks trim_reach_high at ff_cold}

test table-no-step {a corner without its Miller step fails} -body {
    set text [regsub -line {^trim_step,ss_hot,.*$} [slurp $values] {}]
    generate [makeFile $text trim_values_no_step.csv]
} -returnCodes error -match glob -result {trim_table: *lacks trim_step at ss_hot}

test table-step-garbled {a Miller step that is not a number fails} -body {
    generate [makeFile [string map {12.874 12.8x4} [slurp $values]] trim_values_step.csv]
} -returnCodes error -match glob -result {trim_table: garbled line*trim_step,ff_cold*}

test table-code {a code that is not a whole number fails} -body {
    generate [makeFile [string map {trim_code_cc,ff_cold,7 trim_code_cc,ff_cold,6.5} [slurp $values]] trim_values_code.csv]
} -returnCodes error -match glob -result {trim_table: trim_code_cc of 6.5 at ff_cold is no code}

test table-header {a file without the values header fails} -body {
    generate [makeFile "f3db_trimmed,ss_hot,0.98,MHz,schematic" trim_values_headless.csv]
} -returnCodes error -match glob -result {trim_table: *has no values header}

cleanupTests
