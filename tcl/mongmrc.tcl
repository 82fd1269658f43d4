package require Tcl 8.6

namespace eval mongmrc {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable corner_hz 1.0e6
    variable nominal {tc1 7 tcc 3}
}

# FILES

proc mongmrc::slurp {file} {
    if {![file isfile $file]} {
        error "missing $file"
    }
    set channel [open $file]
    set text [read $channel]
    close $channel
    return $text
}

# Runs gnuplot on a script that writes png, and moves the picture to out only
# when gnuplot ended cleanly. Anything gnuplot prints, warnings included,
# fails the plot. The script is kept beside png.
proc mongmrc::gnuplot {script png out} {
    set deck [file rootname $png].gp
    file delete $png
    set channel [open $deck w]
    puts $channel $script
    close $channel
    if {[catch {exec gnuplot $deck} message]} {
        error "gnuplot failed on $deck: $message"
    }
    if {![file exists $png] || [file size $png] < 1000} {
        error "gnuplot wrote no picture [file tail $png]"
    }
    file mkdir [file dirname $out]
    file rename -force $png $out
    return $out
}

# RUN SETTINGS

proc mongmrc::setting {name} {
    if {![info exists ::env(SIGNOFF_$name)] || $::env(SIGNOFF_$name) eq ""} {
        error "SIGNOFF_$name is not set"
    }
    return $::env(SIGNOFF_$name)
}

proc mongmrc::figure {name value} {
    if {![string is double -strict $value] || $value != $value || abs($value) > 1e30} {
        error "figure $name is not a number: $value"
    }
    puts stdout [format "%s = %.6g" $name $value]
}

proc mongmrc::note {text} {
    set channel [open [file join [setting DIR] bench.log] a]
    puts $channel $text
    close $channel
}

# Runs a bench body and exits non-zero on any error, so that a failed
# simulation never leaves a figure behind.
proc mongmrc::main {body} {
    if {[catch {uplevel #0 $body} message]} {
        puts stderr "bench failed: $message"
        exit 1
    }
    exit 0
}

# DECKS AND RUNS

# Title, models, cells, the sections and the top level, and the fixture.
proc mongmrc::deck_includes {title} {
    variable root
    set lines [list "* $title" ".include [setting HEADER]" ".include [setting NETLIST]"]
    foreach file {spice/mongmrc_biquad.spice spice/mongmrc.spice benches/fixture.sp} {
        lappend lines ".include [file join $root $file]"
    }
    return [join $lines \n]
}

proc mongmrc::deck_head {title} {
    set lines [list [deck_includes $title]]
    lappend lines "xdut vdd 0 inp inn outp outn vcm ibias pd tc1_3 tc1_2 tc1_1 tc1_0 tcc_2 tcc_1 tcc_0 mongmrc"
    # The operating point of every code pair fails plain Newton and both gmin
    # ramps and is found by source stepping (the plates behind off bank
    # switches float); starting there skips the failed attempts. Same curves
    # within 0.01 dB at five corners, a sweep two to three times faster.
    lappend lines ".option noopiter gminsteps=0"
    return [join $lines \n]
}

# Runs one deck in the run folder and returns its log. ngspice often exits 0
# after an error, so the log is searched as well.
proc mongmrc::simulate {name text} {
    set dir [setting DIR]
    set deck [file join $dir $name.sp]
    set log [file join $dir $name.log]
    set channel [open $deck w]
    puts $channel $text
    puts $channel ".end"
    close $channel
    cd $dir
    set status [catch {exec ngspice -b -o $log $deck >& [file join $dir $name.out]} message]
    set output ""
    if {[file exists $log]} {
        set channel [open $log]
        set output [read $channel]
        close $channel
    }
    if {$status} {
        error "ngspice failed on $name: $message"
    }
    foreach line [split $output \n] {
        if {[regexp -nocase {^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such command|unable to open} $line]} {
            error "ngspice reported on $name: [string trim $line]"
        }
    }
    return $output
}

# Reads whitespace-separated numeric columns, as written by wrdata. ngspice
# writes nan and inf as words that Tcl takes for numbers, so they are refused.
proc mongmrc::read_columns {file {columns 2}} {
    if {![file exists $file]} {
        error "missing data file $file"
    }
    set channel [open $file]
    set rows {}
    foreach line [split [read $channel] \n] {
        set line [string trim $line]
        if {$line eq ""} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] < $columns} {
            close $channel
            error "short line in $file: $line"
        }
        foreach field [lrange $fields 0 [expr {$columns - 1}]] {
            if {![string is double -strict $field] || $field != $field || abs($field) > 1e30} {
                close $channel
                error "not a finite number in $file: $line"
            }
        }
        lappend rows [lrange $fields 0 [expr {$columns - 1}]]
    }
    close $channel
    if {[llength $rows] < 2} {
        error "no data in $file"
    }
    return $rows
}

# FREQUENCY RESPONSE

# Gain in dB at frequency f, linear in log frequency between points.
proc mongmrc::gain_at {freqs gains f} {
    set count [llength $freqs]
    if {$f < [lindex $freqs 0] || $f > [lindex $freqs end]} {
        error "frequency $f outside the sweep"
    }
    for {set i 1} {$i < $count} {incr i} {
        set f1 [lindex $freqs $i]
        if {$f1 >= $f} {
            set f0 [lindex $freqs [expr {$i - 1}]]
            set g0 [lindex $gains [expr {$i - 1}]]
            set g1 [lindex $gains $i]
            set share [expr {log($f / $f0) / log($f1 / $f0)}]
            return [expr {$g0 + $share * ($g1 - $g0)}]
        }
    }
    error "frequency $f outside the sweep"
}

# Corner, peaking, stopband and shape of a low-pass response. The corner is the
# last fall through the low-frequency gain minus 3.01 dB. The shape is read
# twice: at 700 kHz, where the trim judges it, and at 0.7 times the corner,
# which does not move with the corner.
proc mongmrc::response {freqs gains} {
    set count [llength $freqs]
    if {$count < 3 || $count != [llength $gains]} {
        error "response needs matching frequency and gain lists"
    }
    for {set i 1} {$i < $count} {incr i} {
        if {[lindex $freqs $i] <= [lindex $freqs [expr {$i - 1}]]} {
            error "frequencies must rise"
        }
    }
    set g0 [lindex $gains 0]
    set level [expr {$g0 - 10.0 * log10(2.0)}]
    set corner ""
    for {set i 1} {$i < $count} {incr i} {
        set ga [lindex $gains [expr {$i - 1}]]
        set gb [lindex $gains $i]
        if {$ga >= $level && $gb < $level} {
            set fa [lindex $freqs [expr {$i - 1}]]
            set fb [lindex $freqs $i]
            set share [expr {($ga - $level) / ($ga - $gb)}]
            set corner [expr {$fa * pow($fb / $fa, $share)}]
        }
    }
    if {$corner eq ""} {
        error "no -3 dB crossing in the sweep"
    }
    set peak [tcl::mathfunc::max {*}$gains]
    return [dict create \
        g0_db $g0 \
        f3db_hz $corner \
        peaking_db [expr {$peak - $g0}] \
        atten_4mhz_db [expr {$g0 - [gain_at $freqs $gains 4.0e6]}] \
        gain_700k_db [expr {[gain_at $freqs $gains 7.0e5] - $g0}] \
        gain_knee_db [expr {[gain_at $freqs $gains [expr {0.7 * $corner}]] - $g0}]]
}

# TRIM SEARCH

# Gain at 700 kHz against the Butterworth -0.24 dB, positive when the
# response is peaked.
proc mongmrc::gain_error {gain_700k_db} {
    if {![string is double -strict $gain_700k_db] || $gain_700k_db != $gain_700k_db} {
        error "gain at 700 kHz of $gain_700k_db is not a number"
    }
    return [expr {$gain_700k_db + 10.0 * log10(1.0 + pow(0.7, 8))}]
}

# A Butterworth shape: gain at 700 kHz within 0.25 dB of -0.24 dB and
# peaking under 0.3 dB.
proc mongmrc::shape_error {row} {
    foreach key {tc1 tcc f3db_hz peaking_db gain_700k_db} {
        if {![dict exists $row $key]} {
            error "trim row without $key"
        }
    }
    set f [dict get $row f3db_hz]
    if {![string is double -strict $f] || $f <= 0} {
        error "trim row with a corner of $f"
    }
    return [expr {abs([gain_error [dict get $row gain_700k_db]])}]
}

proc mongmrc::good_shape {row} {
    expr {[shape_error $row] <= 0.25 && [dict get $row peaking_db] <= 0.3}
}

# Picks the code pair whose corner lies nearest 1 MHz among those with a
# Butterworth shape. Without such a pair the shape error counts as well.
proc mongmrc::pick_codes {table} {
    variable corner_hz
    if {[llength $table] == 0} {
        error "empty trim table"
    }
    set best ""
    set best_cost ""
    foreach shaped {1 0} {
        foreach row $table {
            set shape_error [shape_error $row]
            set corner_error [expr {abs([dict get $row f3db_hz] / $corner_hz - 1.0)}]
            if {$shaped && ![good_shape $row]} continue
            set cost [expr {$shaped ? $corner_error : $corner_error + 0.1 * $shape_error}]
            if {$best eq "" || $cost < $best_cost} {
                set best $row
                set best_cost $cost
            }
        }
        if {$best ne ""} break
    }
    return $best
}

# Lowest and highest corner that the trim can reach, over the code pairs with
# a Butterworth shape. A pair with the corner in place but the passband
# drooping by decibels is no use to the trim, so it does not count.
proc mongmrc::reach {table} {
    if {[llength $table] == 0} {
        error "empty trim table"
    }
    set lowest ""
    set highest ""
    foreach row $table {
        if {![good_shape $row]} continue
        set f [dict get $row f3db_hz]
        if {$lowest eq "" || $f < $lowest} {set lowest $f}
        if {$highest eq "" || $f > $highest} {set highest $f}
    }
    if {$lowest eq ""} {
        error "no code pair has a Butterworth shape"
    }
    return [dict create lowest_hz $lowest highest_hz $highest]
}

# Largest corner ratio between adjacent Miller codes, in percent. Each Miller
# code stands at its best-shaped C1 code, the one whose gain at 0.7 times its
# own corner lies nearest the Butterworth -0.24 dB (the lower code on a tie).
# The fixed 700 kHz point of the trim would judge a code whose corner lies
# far from 1 MHz by the corner's place rather than its shape. Every code pair
# must be in the table once.
proc mongmrc::miller_step {table} {
    set best {}
    set seen {}
    foreach row $table {
        shape_error $row
        if {![dict exists $row gain_knee_db]} {
            error "trim row without gain_knee_db"
        }
        set knee [dict get $row gain_knee_db]
        if {![string is double -strict $knee] || $knee != $knee} {
            error "gain at 0.7 times the corner of $knee is not a number"
        }
        set error [expr {abs([gain_error $knee])}]
        set tc1 [dict get $row tc1]
        set tcc [dict get $row tcc]
        set f [dict get $row f3db_hz]
        if {![string is integer -strict $tc1] || $tc1 < 0 || $tc1 > 15
                || ![string is integer -strict $tcc] || $tcc < 0 || $tcc > 7} {
            error "trim row at tc1 $tc1 tcc $tcc is no code pair"
        }
        if {$f != $f || $f > 1e30} {
            error "trim row at tc1 $tc1 tcc $tcc with a corner of $f"
        }
        if {[dict exists $seen $tc1,$tcc]} {
            error "trim table holds tc1 $tc1 tcc $tcc twice"
        }
        dict set seen $tc1,$tcc 1
        if {![dict exists $best $tcc] || $error < [dict get $best $tcc error]
                || ($error == [dict get $best $tcc error] && $tc1 < [dict get $best $tcc tc1])} {
            dict set best $tcc [dict create tc1 $tc1 error $error f3db_hz $f]
        }
    }
    for {set tcc 0} {$tcc < 8} {incr tcc} {
        if {![dict exists $best $tcc]} {
            error "trim table has no row at Miller code $tcc"
        }
        for {set tc1 0} {$tc1 < 16} {incr tc1} {
            if {![dict exists $seen $tc1,$tcc]} {
                error "trim table lacks tc1 $tc1 tcc $tcc"
            }
        }
    }

    set step 1.0
    set worst ""
    for {set tcc 0} {$tcc < 7} {incr tcc} {
        set lower [dict get $best $tcc f3db_hz]
        set upper [dict get $best [expr {$tcc + 1}] f3db_hz]
        set ratio [expr {max($lower / $upper, $upper / $lower)}]
        if {$worst eq "" || $ratio > $step} {
            set step $ratio
            set worst $tcc
        }
    }
    set codes {}
    dict for {tcc pick} [lsort -stride 2 -integer -index 0 $best] {
        lappend codes [list $tcc [dict get $pick tc1] [dict get $pick f3db_hz]]
    }
    return [dict create step_pct [expr {100.0 * ($step - 1.0)}] tcc $worst codes $codes]
}

proc mongmrc::code_sources {tc1 tcc} {
    set vdd [setting VDD]
    set lines {}
    foreach bit {3 2 1 0} {
        lappend lines "alter vc1$bit = [expr {(($tc1 >> $bit) & 1) * $vdd}]"
    }
    foreach bit {2 1 0} {
        lappend lines "alter vcc$bit = [expr {(($tcc >> $bit) & 1) * $vdd}]"
    }
    return [join $lines \n]
}

proc mongmrc::ac_stimulus {} {
    return [join {
        ".param tc1 = 7 tcc = 3"
        "vsigp sigp 0 dc {vdd / 2} ac 0.5"
        "vsign sign 0 dc {vdd / 2} ac 0.5 180"
        "vpdrv pdrv 0 0"
        ".save v(outp) v(outn)"
    } \n]
}

# AC responses at the given code pairs, one ngspice run. Returns rows of
# tc1, tcc and the response figures.
proc mongmrc::sweep_codes {name pairs} {
    set dir [setting DIR]
    set control {}
    set index 0
    foreach pair $pairs {
        lassign $pair tc1 tcc
        lappend control [code_sources $tc1 $tcc]
        lappend control "ac dec 40 1k 10meg"
        lappend control "let gain = db(v(outp) - v(outn))"
        lappend control "wrdata ${name}_$index.txt gain"
        lappend control "destroy all"
        incr index
    }
    set text [join [list [deck_head "mongmrc $name"] [ac_stimulus] \
        ".control" "set wr_singlescale" {*}$control ".endc"] \n]
    simulate $name $text
    set table {}
    set index 0
    foreach pair $pairs {
        lassign $pair tc1 tcc
        set freqs {}
        set gains {}
        foreach row [read_columns [file join $dir ${name}_$index.txt]] {
            lappend freqs [lindex $row 0]
            lappend gains [lindex $row 1]
        }
        lappend table [dict merge [dict create tc1 $tc1 tcc $tcc] [response $freqs $gains]]
        incr index
    }
    return $table
}

# The row of a code pair in a table, or an empty string.
proc mongmrc::find_pair {table tc1 tcc} {
    foreach row $table {
        if {[dict get $row tc1] == $tc1 && [dict get $row tcc] == $tcc} {
            return $row
        }
    }
    return ""
}

# Every code pair, then the pick. Returns the picked row, the nominal one and
# the whole table.
proc mongmrc::trim {} {
    variable nominal
    set pairs {}
    for {set tcc 0} {$tcc < 8} {incr tcc} {
        for {set tc1 0} {$tc1 < 16} {incr tc1} {
            lappend pairs [list $tc1 $tcc]
        }
    }
    set table [sweep_codes trim $pairs]
    set channel [open [file join [setting DIR] trim_table.txt] w]
    foreach row $table {
        puts $channel [lmap key {tc1 tcc g0_db f3db_hz peaking_db atten_4mhz_db gain_700k_db} {dict get $row $key}]
    }
    close $channel
    set nominal_row [find_pair $table [dict get $nominal tc1] [dict get $nominal tcc]]
    if {$nominal_row eq ""} {
        error "trim table lacks the nominal codes"
    }
    set picked [pick_codes $table]
    note "picked tc1 [dict get $picked tc1] tcc [dict get $picked tcc]"
    return [list $picked $nominal_row $table]
}

# TONES

# Amplitude of the tone at f in uniformly spaced samples, over the window of
# whole periods that starts at t0 and ends at t1. A single-bin DFT with a
# rectangular window, so the window must hold whole periods of every tone.
proc mongmrc::tone {times values f t0 t1} {
    set periods [expr {($t1 - $t0) * $f}]
    if {$periods < 0.999 || abs($periods - round($periods)) > 1e-3} {
        error "window is not a whole number of periods of $f Hz"
    }
    set step [expr {([lindex $times end] - [lindex $times 0]) / ([llength $times] - 1)}]
    set count [expr {round(($t1 - $t0) / $step)}]
    set start ""
    set index 0
    foreach t $times {
        if {$t >= $t0 - 0.5 * $step} {
            set start $index
            break
        }
        incr index
    }
    if {$start eq "" || $start + $count > [llength $times] || $count < 16} {
        error "the samples do not cover $t0 to $t1"
    }
    set pi [expr {acos(-1.0)}]
    set re 0.0
    set im 0.0
    foreach t [lrange $times $start [expr {$start + $count - 1}]] v [lrange $values $start [expr {$start + $count - 1}]] {
        set phase [expr {2.0 * $pi * $f * $t}]
        set re [expr {$re + $v * cos($phase)}]
        set im [expr {$im + $v * sin($phase)}]
    }
    return [expr {2.0 * hypot($re, $im) / $count}]
}

# Columns of a wrdata file with a single scale, as lists: time, then each vector.
proc mongmrc::waves {file count} {
    set columns [lrepeat [expr {$count + 1}] {}]
    foreach row [read_columns $file [expr {$count + 1}]] {
        for {set i 0} {$i <= $count} {incr i} {
            lset columns $i end+1 [lindex $row $i]
        }
    }
    return $columns
}

proc mongmrc::db {ratio} {
    if {$ratio <= 0} {
        error "ratio $ratio has no level in dB"
    }
    return [expr {20.0 * log10($ratio)}]
}

# Transient of the trimmed filter. Sources are deck lines for vsigp, vsign and
# vpdrv. Returns time, differential output and differential input on a
# uniform grid.
proc mongmrc::transient {name tc1 tcc sources step stop} {
    set text [join [list [deck_head "mongmrc $name"] \
        ".param tc1 = $tc1 tcc = $tcc" $sources \
        ".save v(outp) v(outn) v(inp) v(inn)" \
        ".control" "set wr_singlescale" \
        "tran $step $stop 0 $step" \
        "linearize v(outp) v(outn) v(inp) v(inn)" \
        "let output = v(outp) - v(outn)" "let input = v(inp) - v(inn)" \
        "wrdata $name.txt output input" ".endc"] \n]
    simulate $name $text
    return [waves [file join [setting DIR] $name.txt] 2]
}

# Gain and third harmonic of one differential tone of vppd (peak to peak of
# the difference, a quarter on each side) at freq, over 10 to 30 us. The
# window holds whole periods of freq and 3*freq for any freq that is a
# multiple of 50 kHz.
proc mongmrc::tone_run {name vppd freq tc1 tcc} {
    set side [expr {$vppd / 4.0}]
    set sources [list \
        "vsigp sigp 0 dc {vdd / 2} sin({vdd / 2} $side $freq)" \
        "vsign sign 0 dc {vdd / 2} sin({vdd / 2} [expr {-$side}] $freq)" \
        "vpdrv pdrv 0 0"]
    lassign [transient $name $tc1 $tcc [join $sources \n] 2n 30u] times output input
    set first [tone $times $output $freq 10e-6 30e-6]
    set third [tone $times $output [expr {3.0 * $freq}] 10e-6 30e-6]
    set drive [tone $times $input $freq 10e-6 30e-6]
    return [dict create gain [expr {$first / $drive}] hd3 [expr {$third / $first}]]
}

# The lines "NAME = value" that ngspice prints, as a dict.
proc mongmrc::printed_values {text} {
    set values {}
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} continue
        if {![regexp {^\s*(\S+)\s*=\s*(\S+)\s*$} $line -> name value] || ![string is double -strict $value]} {
            error "unreadable printed line: $line"
        }
        dict set values $name $value
    }
    return $values
}

# Shares of the total noise power by device, largest first, from the lines
# "NAME = value" that ngspice prints for a noise summary. A device line is
# TOTAL.DEVICE, and its parts (TOTAL.DEVICE.id, .1overf and so on) extend it
# by one more field, so a name whose parent is also listed is a part.
proc mongmrc::noise_shares {text total} {
    set values [printed_values $text]
    if {![dict exists $values $total] || [dict get $values $total] <= 0} {
        error "noise summary has no $total"
    }
    set power [expr {[dict get $values $total] ** 2}]
    set shares {}
    dict for {name value} $values {
        if {![string match $total.* $name]} continue
        set parent [join [lrange [split $name .] 0 end-1] .]
        if {$parent ne $total && [dict exists $values $parent]} continue
        lappend shares [list [string range $name [string length $total.] end] [expr {$value ** 2 / $power}]]
    }
    if {[llength $shares] == 0} {
        error "noise summary lists no device under $total"
    }
    return [lsort -real -decreasing -index 1 $shares]
}

# LOOPS

# Phase margin of a loop gain given as real and imaginary parts: 180 deg plus
# its phase where its magnitude first falls through 1. The phase is unwrapped
# from the lowest frequency.
proc mongmrc::phase_margin {freqs reals imags} {
    set count [llength $freqs]
    if {$count < 2 || $count != [llength $reals] || $count != [llength $imags]} {
        error "phase margin needs matching lists"
    }
    set pi [expr {acos(-1.0)}]
    set phases {}
    set mags {}
    set previous ""
    foreach re $reals im $imags {
        set phase [expr {atan2($im, $re) * 180.0 / $pi}]
        if {$previous ne ""} {
            while {$phase - $previous > 180.0} {set phase [expr {$phase - 360.0}]}
            while {$phase - $previous < -180.0} {set phase [expr {$phase + 360.0}]}
        }
        lappend phases $phase
        lappend mags [expr {hypot($re, $im)}]
        set previous $phase
    }
    if {[lindex $mags 0] <= 1.0} {
        error "loop gain is below 1 at the lowest frequency"
    }
    # A negative-feedback loop starts between 0 and -90 deg. Near 180 deg the
    # sign is swapped, and the margin read from it would look plausible.
    set start [lindex $phases 0]
    if {$start > 45.0 || $start < -135.0} {
        error "loop gain phase of $start deg at the lowest frequency"
    }
    for {set i 1} {$i < $count} {incr i} {
        set ma [lindex $mags [expr {$i - 1}]]
        set mb [lindex $mags $i]
        if {$ma > 1.0 && $mb <= 1.0} {
            set share [expr {log($ma) / log($ma / $mb)}]
            set pa [lindex $phases [expr {$i - 1}]]
            set pb [lindex $phases $i]
            set fa [lindex $freqs [expr {$i - 1}]]
            set fb [lindex $freqs $i]
            return [dict create \
                unity_hz [expr {$fa * pow($fb / $fa, $share)}] \
                margin_deg [expr {180.0 + $pa + $share * ($pb - $pa)}]]
        }
    }
    error "loop gain never falls through 1"
}

# WAVEFORMS

# Mean of a sampled waveform between t0 and t1, by the trapezoid rule.
proc mongmrc::mean {times values t0 t1} {
    if {$t1 <= $t0 || $t0 < [lindex $times 0] || $t1 > [lindex $times end]} {
        error "window $t0 to $t1 lies outside the waveform"
    }
    set area 0.0
    set ta ""
    set va ""
    foreach t $times v $values {
        if {$ta ne ""} {
            set lo [expr {max($ta, $t0)}]
            set hi [expr {min($t, $t1)}]
            if {$hi > $lo} {
                set vlo [expr {$va + ($v - $va) * ($lo - $ta) / ($t - $ta)}]
                set vhi [expr {$va + ($v - $va) * ($hi - $ta) / ($t - $ta)}]
                set area [expr {$area + 0.5 * ($vlo + $vhi) * ($hi - $lo)}]
            }
        }
        set ta $t
        set va $v
    }
    return [expr {$area / ($t1 - $t0)}]
}

# Time from start until the waveform last leaves the band of +-tolerance
# around its final value, the mean of the last settle_window seconds.
proc mongmrc::settling {times values start tolerance final_window} {
    set stop [lindex $times end]
    set final [mean $times $values [expr {$stop - $final_window}] $stop]
    # A wave still creeping can sit inside the band over the final window;
    # the two halves of that window must agree to a quarter of the band.
    set middle [expr {$stop - $final_window / 2.0}]
    set drift [expr {[mean $times $values $middle $stop]
                     - [mean $times $values [expr {$stop - $final_window}] $middle]}]
    if {abs($drift) > $tolerance / 4.0} {
        error "waveform has not settled: it drifts [format %.3g $drift] within its final window"
    }
    set last $start
    foreach t $times v $values {
        if {$t >= $start && abs($v - $final) > $tolerance} {
            set last $t
        }
    }
    if {$last > $stop - $final_window} {
        error "waveform has not settled before its final window"
    }
    return [expr {$last - $start}]
}

# First time after start at which the waveform falls through level.
proc mongmrc::falls {times values start level} {
    set ta ""
    set va ""
    foreach t $times v $values {
        if {$ta ne "" && $t > $start && $va >= $level && $v < $level} {
            return [expr {$ta + ($t - $ta) * ($va - $level) / ($va - $v)}]
        }
        set ta $t
        set va $v
    }
    error "waveform never falls through $level"
}

# Linear interpolation of a sampled waveform at time t.
proc mongmrc::value_at {times values t} {
    if {[llength $times] < 2 || [llength $times] != [llength $values]} {
        error "a waveform needs matching time and value lists"
    }
    if {$t < [lindex $times 0] || $t > [lindex $times end]} {
        error "time $t lies outside the waveform"
    }
    set ta ""
    foreach tb $times vb $values {
        if {$ta ne "" && $tb >= $t} {
            if {$tb == $ta} {
                return $vb
            }
            return [expr {$va + ($vb - $va) * ($t - $ta) / ($tb - $ta)}]
        }
        set ta $tb
        set va $vb
    }
}

# Samples of an approach to final from t0 on, as pairs of time and distance
# from final. The stretch ends before the first sample that lies within floor
# of final or on its other side.
proc mongmrc::approach {times values final t0 floor} {
    if {[llength $times] != [llength $values]} {
        error "a waveform needs matching time and value lists"
    }
    foreach number [list $final $floor $t0] {
        if {![string is double -strict $number] || $number != $number || abs($number) > 1e30} {
            error "approach needs numbers, not $number"
        }
    }
    if {$floor <= 0} {
        error "approach needs a floor above zero"
    }
    set stretch {}
    set sign ""
    foreach t $times v $values {
        foreach number [list $t $v] {
            if {![string is double -strict $number] || $number != $number || abs($number) > 1e30} {
                error "waveform sample $number is not a number"
            }
        }
        if {$t < $t0} continue
        set distance [expr {$v - $final}]
        if {$sign eq ""} {
            set sign [expr {$distance < 0 ? -1 : 1}]
        }
        if {$sign * $distance <= $floor} break
        lappend stretch [list $t [expr {abs($distance)}]]
    }
    return $stretch
}

# Time constant of an exponential approach to final, from a least-squares
# line through ln|v - final| against time over the stretch of approach.
proc mongmrc::time_constant {times values final t0 floor} {
    set stretch [approach $times $values $final $t0 $floor]
    set count [llength $stretch]
    if {$count < 5} {
        error "only $count samples lie more than $floor from $final after $t0, too few to fit"
    }
    set t_sum 0.0
    set y_sum 0.0
    foreach point $stretch {
        lassign $point t distance
        set t_sum [expr {$t_sum + $t}]
        set y_sum [expr {$y_sum + log($distance)}]
    }
    set t_mean [expr {$t_sum / $count}]
    set y_mean [expr {$y_sum / $count}]
    set num 0.0
    set den 0.0
    foreach point $stretch {
        lassign $point t distance
        set num [expr {$num + ($t - $t_mean) * (log($distance) - $y_mean)}]
        set den [expr {$den + ($t - $t_mean) ** 2}]
    }
    if {$den <= 0} {
        error "the stretch of approach spans no time"
    }
    set slope [expr {$num / $den}]
    if {$slope >= 0} {
        error "the distance from final does not shrink after $t0"
    }
    return [expr {-1.0 / $slope}]
}

# Time constant of the common-mode settling after clamp release. The fit
# starts 0.2 us after release, past the clamp's own switching, and runs down
# to 3 mV from final. A common mode already within 3 mV by then is fitted
# from the release itself. One that never lies more than 3 mV from final for
# five samples after release has nothing to fit, and tau is given as 0 with
# no samples, so that the record says so rather than failing the bench.
proc mongmrc::release_tau {times values final release} {
    set floor 3e-3
    foreach start [list [expr {$release + 0.2e-6}] $release] {
        set stretch [approach $times $values $final $start $floor]
        if {[llength $stretch] >= 5} {
            return [dict create tau_s [time_constant $times $values $final $start $floor] \
                from_s $start to_s [lindex $stretch end 0] points [llength $stretch]]
        }
    }
    return [dict create tau_s 0.0 from_s $release to_s $release points 0]
}

# LOOP GAIN BY DOUBLE INJECTION

# Loop gain at a break from a voltage and a current injection there
# (Middlebrook), T = (Tv*Ti - 1)/(Tv + Ti + 2), which holds whatever the
# impedances on either side. Each argument and the result are rows of
# frequency, real part and imaginary part on the same frequencies.
proc mongmrc::double_injection {voltage current} {
    if {[llength $voltage] < 2 || [llength $voltage] != [llength $current]} {
        error "the two injections need the same number of points"
    }
    set rows {}
    foreach v $voltage i $current {
        if {[llength $v] != 3 || [llength $i] != 3} {
            error "injection rows need frequency, real and imaginary parts"
        }
        lassign $v f vr vi
        lassign $i fi ir ii
        if {abs($f - $fi) > 1e-6 * abs($f)} {
            error "the two injections use different frequencies ($f and $fi)"
        }
        set nr [expr {$vr * $ir - $vi * $ii - 1.0}]
        set ni [expr {$vr * $ii + $vi * $ir}]
        set dr [expr {$vr + $ir + 2.0}]
        set di [expr {$vi + $ii}]
        set size [expr {$dr * $dr + $di * $di}]
        if {$size == 0.0} {
            error "double injection is singular at $f Hz"
        }
        lappend rows [list $f [expr {($nr * $dr + $ni * $di) / $size}] [expr {($ni * $dr - $nr * $di) / $size}]]
    }
    return $rows
}

# Phase margin of a loop gain given as rows of frequency, real and imaginary
# part.
proc mongmrc::rows_margin {rows} {
    set freqs {}
    set reals {}
    set imags {}
    foreach row $rows {
        lassign $row f re im
        lappend freqs $f
        lappend reals $re
        lappend imags $im
    }
    return [phase_margin $freqs $reals $imags]
}

# The same, for a loop gain whose phase rises more than 45 deg above its start before
# the unity crossing has a right-half-plane pole, because the break leaves a
# loop closed, and it is refused as the margin read from it means nothing.
proc mongmrc::loop_margin {rows} {
    set reading [rows_margin $rows]
    set pi [expr {acos(-1.0)}]
    set start ""
    set previous ""
    foreach row $rows {
        lassign $row f re im
        if {$f > [dict get $reading unity_hz]} break
        set phase [expr {atan2($im, $re) * 180.0 / $pi}]
        if {$previous ne ""} {
            while {$phase - $previous > 180.0} {set phase [expr {$phase - 360.0}]}
            while {$phase - $previous < -180.0} {set phase [expr {$phase + 360.0}]}
        } else {
            set start $phase
        }
        if {$phase - $start > 45.0} {
            error "loop gain phase rises to [format %.1f $phase] deg at [format %.3g $f] Hz, a right-half-plane pole"
        }
        set previous $phase
    }
    return $reading
}

# DEVICES BY THEIR NETS

# Headroom groups of each cell: name, device type, gate net, then the two
# channel nets in either order. The bias block's reference and sink are
# self-cascode stacks whose long lower device sits in triode by design, so
# each stack is judged on its upper device.
namespace eval mongmrc {
    variable headroom_groups {
        mongmrc_ota {
            {tail nfet ib1 tail vss}
            {{stage-2 sinks} nfet ib2 outp|outn vss}
            {{stage-1 loads} pfet cmi gp|gn lsp|lsn}
            {{CMFB tails} nfet ib1 {x1[._]tail[pn]} vss}
        }
        mongmrc_bias {
            {{PMOS mirror outputs} pfet pb {ib[12]_[12]} vdd}
            {{reference stack} nfet ibias ibias na}
            {{sink stack} nfet ibias pb nb}
        }
    }
}

# Logical lines of a SPICE netlist, lower case as ngspice reads it, with
# continuations joined and comments dropped.
proc mongmrc::netlist_lines {text} {
    set lines {}
    foreach line [split [string tolower $text] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+"} {
            if {[llength $lines] == 0} {
                error "netlist starts with a continuation line"
            }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
            continue
        }
        lappend lines $line
    }
    return $lines
}

# Names on an instance or .subckt line ahead of its first name=value.
proc mongmrc::line_names {line} {
    if {[regexp -indices {\s[^\s=]+\s*=} $line where]} {
        set line [string range $line 0 [lindex $where 0]]
    }
    return [regexp -all -inline {\S+} $line]
}

# Subcircuits as name -> {ports LIST instances {{NAME NODES CELL} ...}}.
# Only subcircuit calls are kept, since the kit's devices are subcircuits.
proc mongmrc::subcircuits {text} {
    set cells {}
    set current ""
    foreach line [netlist_lines $text] {
        set names [line_names $line]
        switch -glob -- [lindex $names 0] {
            .subckt {
                if {$current ne ""} {
                    error "subcircuit [lindex $names 1] opens inside $current"
                }
                set current [lindex $names 1]
                if {[dict exists $cells $current]} {
                    error "subcircuit $current is defined twice"
                }
                dict set cells $current [dict create ports [lrange $names 2 end] instances {}]
            }
            .ends {
                if {$current eq ""} {
                    error ".ends outside a subcircuit"
                }
                set current ""
            }
            x* {
                if {$current eq ""} continue
                if {[llength $names] < 3} {
                    error "short instance line in $current: $line"
                }
                dict with cells $current {
                    lappend instances [list [lindex $names 0] [lrange $names 1 end-1] [lindex $names end]]
                }
            }
        }
    }
    if {$current ne ""} {
        error "subcircuit $current has no .ends"
    }
    return $cells
}

# The kit's MOS devices under one subcircuit, its children flattened. Each is
# a dict of type (nfet or pfet), model, the nets d, g, s and b, and instance,
# the ngspice name below the subcircuit (x1.xm3.msky130_fd_pr__nfet_01v8).
# A child's own nets carry its path (x1.tailp); an extracted cell has them
# flat already (x1_tailp).
proc mongmrc::mos_devices {text top} {
    set cells [subcircuits $text]
    if {![dict exists $cells $top]} {
        error "the netlist holds no subcircuit $top"
    }
    return [flatten_mos $cells $top {} ""]
}

proc mongmrc::flatten_mos {cells cell nets prefix} {
    set devices {}
    foreach instance [dict get $cells $cell instances] {
        lassign $instance name nodes child
        set mapped {}
        foreach node $nodes {
            if {[dict exists $nets $node]} {
                lappend mapped [dict get $nets $node]
            } else {
                lappend mapped $prefix$node
            }
        }
        if {[regexp {^sky130_fd_pr__([np]fet)_} $child -> type]} {
            if {[llength $mapped] != 4} {
                error "$prefix$name has [llength $mapped] nets, not 4"
            }
            lassign $mapped d g s b
            lappend devices [dict create type $type model $child d $d g $g s $s b $b \
                instance $prefix$name.m$child]
        } elseif {[dict exists $cells $child]} {
            set ports [dict get $cells $child ports]
            if {[llength $ports] != [llength $mapped]} {
                error "$prefix$name gives $child [llength $mapped] nets for [llength $ports] ports"
            }
            set inner {}
            foreach port $ports net $mapped {
                dict set inner $port $net
            }
            lappend devices {*}[flatten_mos $cells $child $inner $prefix$name.]
        }
    }
    return $devices
}

# Devices of each group. A group is a list of name, type, gate net and the
# two channel nets, each a regular expression for the whole net name. The
# channel nets match in either order, because extraction names drain and
# source freely. A group that finds no device is an error.
proc mongmrc::device_groups {devices groups} {
    set found {}
    foreach group $groups {
        lassign $group name type gate first second
        set members {}
        foreach device $devices {
            if {[dict get $device type] ne $type} continue
            if {![regexp "^(?:$gate)\$" [dict get $device g]]} continue
            set d [dict get $device d]
            set s [dict get $device s]
            if {([regexp "^(?:$first)\$" $d] && [regexp "^(?:$second)\$" $s])
                || ([regexp "^(?:$first)\$" $s] && [regexp "^(?:$second)\$" $d])} {
                lappend members $device
            }
        }
        if {[llength $members] == 0} {
            error "no device found for $name ($type, gate $gate, channel $first and $second)"
        }
        dict set found $name $members
    }
    return $found
}

# Smallest |Vds| - Vdsat in each group and over all of them. Readings are
# rows of group, device, vds and vdsat in volts. Returns a dict of groups,
# each with the margin, vds and vdsat of its worst device, and the overall
# worst with its group.
proc mongmrc::headroom {readings} {
    if {[llength $readings] == 0} {
        error "no device readings"
    }
    set groups {}
    set worst ""
    foreach reading $readings {
        if {[llength $reading] != 4} {
            error "device reading needs group, device, vds and vdsat: $reading"
        }
        lassign $reading group device vds vdsat
        foreach value [list $vds $vdsat] {
            if {![string is double -strict $value] || $value != $value || abs($value) > 1e3} {
                error "reading of $device is not a voltage: $value"
            }
        }
        if {$vdsat <= 0} {
            error "vdsat of $device is $vdsat"
        }
        set margin [expr {abs($vds) - $vdsat}]
        set entry [dict create margin $margin device $device vds $vds vdsat $vdsat]
        if {![dict exists $groups $group] || $margin < [dict get $groups $group margin]} {
            dict set groups $group $entry
        }
        if {$worst eq "" || $margin < [dict get $worst margin]} {
            set worst [dict merge $entry [dict create group $group]]
        }
    }
    return [dict create groups $groups worst $worst]
}
