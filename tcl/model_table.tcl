package require Tcl 8.6
source [file join [file dirname [info script]] model.tcl]
source [file join [file dirname [info script]] trim.tcl]

namespace eval model_table {
    variable running 0
    variable results {}
    variable failures {}
    variable texts
    # section-to-section mismatch of the draws, one sigma
    variable sigma {gm1_s 0.01 c1_f 0.002 cc_f 0.002}
}

# ONE CORNER

# Every code pair through the model, jobs runs at a time. Returns rows of
# tc1, tcc and the model's figures, in sweep order.
proc model_table::sweep {program parameters jobs} {
    variable running
    variable results
    variable failures
    set results {}
    set failures {}
    set queue {}
    for {set tcc 0} {$tcc < 8} {incr tcc} {
        for {set tc1 0} {$tc1 < 16} {incr tc1} {
            lappend queue [list $tc1 $tcc]
        }
    }
    while {[llength $queue] > 0 || $running > 0} {
        while {$running < $jobs && [llength $queue] > 0} {
            set queue [lassign $queue pair]
            lassign $pair tc1 tcc
            set channel [open "|[list vvp -n $program +params=$parameters +tc1=$tc1 +tcc=$tcc] 2>@1" r]
            fconfigure $channel -blocking 0
            fileevent $channel readable [list model_table::collect $channel $tc1 $tcc]
            incr running
        }
        vwait model_table::running
    }
    if {[llength $failures] > 0} {
        error "model runs failed: [join $failures {; }]"
    }
    set rows {}
    dict for {pair figures} $results {
        lassign $pair tc1 tcc
        lappend rows [dict merge [dict create tc1 $tc1 tcc $tcc] $figures]
    }
    return [lsort -command model_table::sweep_order $rows]
}

proc model_table::sweep_order {a b} {
    expr {([dict get $a tcc] * 16 + [dict get $a tc1]) - ([dict get $b tcc] * 16 + [dict get $b tc1])}
}

proc model_table::collect {channel tc1 tcc} {
    variable running
    variable results
    variable failures
    variable texts
    append texts($channel) [read $channel]
    if {![eof $channel]} return
    fconfigure $channel -blocking 1
    set text $texts($channel)
    unset texts($channel)
    if {[catch {close $channel} message]} {
        lappend failures "tc1 $tc1 tcc $tcc: [string trim $text] $message"
    } elseif {[catch {model::read_figures $text} figures]} {
        lappend failures "tc1 $tc1 tcc $tcc: $figures"
    } else {
        dict set results [list $tc1 $tcc] $figures
    }
    incr running -1
}

# MISMATCH DRAWS

proc model_table::gauss {} {
    set u [expr {max(rand(), 1e-12)}]
    expr {sqrt(-2.0 * log($u)) * cos(2.0 * acos(-1.0) * rand())}
}

# A copy of a parameter file with gm1, the C1 bank and the Miller bank of
# each section scaled by its own draw.
proc model_table::draw {source target seed} {
    variable sigma
    expr {srand($seed)}
    set scale {}
    foreach section {s1 s2} {
        dict for {name one_sigma} $sigma {
            dict set scale $section.$name [expr {1.0 + $one_sigma * [gauss]}]
        }
    }
    set in [open $source]
    set lines [split [string trimright [read $in] \n] \n]
    close $in
    set out [open $target w]
    puts $out "# [string trimleft [lindex $lines 0] {# }], mismatch draw $seed"
    foreach line [lrange $lines 1 end] {
        if {[regexp {^(s[12])\.(gm1_s|c1_f|cc_f)(\.\d+)?\s+(\S+)$} $line -> section name code value]} {
            set line [format "%s.%s%s %.10g" $section $name $code [expr {$value * [dict get $scale $section.$name]}]]
        }
        puts $out $line
    }
    close $out
}

# PAGES

proc model_table::case_file {file title rows} {
    set channel [open $file w]
    puts $channel "# $title"
    puts $channel "# columns: tc1 tcc g0_db f3db_hz peaking_db atten_4mhz_db gain_700k_db"
    foreach row $rows {
        puts $channel [join [lmap key {tc1 tcc g0_db f3db_hz peaking_db atten_4mhz_db gain_700k_db} {dict get $row $key}]]
    }
    close $channel
}

# The corner of every pair in MHz, Miller code down, C1 code across. A star
# marks a pair with a Butterworth shape.
proc model_table::grid {rows} {
    set header "| tcc \\ tc1 |"
    set rule "|---|"
    for {set tc1 0} {$tc1 < 16} {incr tc1} {
        append header " $tc1 |"
        append rule "---|"
    }
    set lines [list $header $rule]
    for {set tcc 0} {$tcc < 8} {incr tcc} {
        set line "| $tcc |"
        foreach row $rows {
            if {[dict get $row tcc] != $tcc} continue
            set mark [expr {[mongmrc::good_shape $row] ? "*" : ""}]
            append line [format " %.3f%s |" [expr {[dict get $row f3db_hz] / 1e6}] $mark]
        }
        lappend lines $line
    }
    return $lines
}

proc model_table::lookup {rows tc1 tcc} {
    set row [mongmrc::find_pair $rows $tc1 $tcc]
    if {$row eq ""} {
        error "no pair tc1 $tc1 tcc $tcc"
    }
    return $row
}

proc model_table::summary {rows} {
    set nominal [lookup $rows 7 3]
    set picked [mongmrc::pick_codes $rows]
    set reach [mongmrc::reach $rows]
    set procedure [mongmrc::tester::trim [list model_table::lookup $rows]]
    return [format "Nominal codes %.3f MHz. Full sweep: tc1 %d, tcc %d, %.3f MHz. Trim procedure: tc1 %d, tcc %d, %.3f MHz in %d measurements. Reach %.3f to %.3f MHz." \
        [expr {[dict get $nominal f3db_hz] / 1e6}] \
        [dict get $picked tc1] [dict get $picked tcc] [expr {[dict get $picked f3db_hz] / 1e6}] \
        [dict get $procedure tc1] [dict get $procedure tcc] [expr {[dict get $procedure f3db_hz] / 1e6}] \
        [dict get $procedure measurements] \
        [expr {[dict get $reach lowest_hz] / 1e6}] [expr {[dict get $reach highest_hz] / 1e6}]]
}

proc model_table::main {arguments} {
    set options [dict create -runs "" -out "" -cases "" -jobs 4 -draws 3]
    if {[llength $arguments] % 2} {
        error "usage: model_table.tcl -runs DIR -out FILE -cases DIR ?-jobs N? ?-draws N?"
    }
    foreach {key value} $arguments {
        if {![dict exists $options $key]} {
            error "unknown option $key"
        }
        dict set options $key $value
    }
    foreach key {-runs -out -cases} {
        if {[dict get $options $key] eq ""} {
            error "missing option $key"
        }
    }
    set runs [dict get $options -runs]
    set jobs [dict get $options -jobs]

    # One model bench folder a corner, each with its parameters and program.
    set corners {}
    foreach parameters [lsort [glob -nocomplain -directory $runs */spec/model/*/mongmrc_parameters.txt]] {
        set folder [file dirname $parameters]
        lappend corners [file tail $folder] $folder
    }
    if {[llength $corners] == 0} {
        error "no model bench runs under $runs"
    }

    set page [list "# Model code table" "" \
        "Generated by `make model-table` (tcl/model_table.tcl) from the real-number model, with its parameters from the model bench's block runs at each corner (mongmrc_ota extracted, the other cells from their schematics). Edits by hand are lost at the next run. Each grid holds the model's -3 dB frequency in MHz for every code pair, and a star marks a pair whose gain at 700 kHz lies within 0.25 dB of the Butterworth -0.24 dB with at most 0.3 dB of peaking. The transistor sweep that CI runs at the five corners stays the reference (doc/trim_table.md)." ""]
    dict for {corner folder} $corners {
        set rows [sweep [file join $folder mongmrc.vvp] [file join $folder mongmrc_parameters.txt] $jobs]
        case_file [file join [dict get $options -cases] model_$corner.txt] \
            "Written by make model-table from the model at $corner, parameters from the model bench's block runs" $rows
        lappend page "## $corner" "" [summary $rows] "" {*}[grid $rows] ""
        puts "model table: $corner"
    }

    # Mismatch draws at tt
    if {[dict exists $corners tt]} {
        set folder [dict get $corners tt]
        for {set seed 1} {$seed <= [dict get $options -draws]} {incr seed} {
            set parameters [file join $folder mongmrc_parameters_draw$seed.txt]
            draw [file join $folder mongmrc_parameters.txt] $parameters $seed
            set rows [sweep [file join $folder mongmrc.vvp] $parameters $jobs]
            case_file [file join [dict get $options -cases] model_tt_draw$seed.txt] \
                "Written by make model-table from the model at tt, mismatch draw $seed (seed $seed): gm1 1%, C1 and Miller banks 0.2% one sigma, per section" $rows
            lappend page "## tt, mismatch draw $seed" "" [summary $rows] "" {*}[grid $rows] ""
            puts "model table: tt draw $seed"
        }
    }

    set channel [open [dict get $options -out] w]
    puts $channel [join $page \n]
    close $channel
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {model_table::main $::argv} message]} {
        puts stderr "model_table: $message"
        exit 1
    }
}
