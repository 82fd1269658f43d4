package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. .. tcl mongmrc.tcl]

# SIGNALS WITH KNOWN ANSWERS

proc log_grid {start stop per_decade} {
    set freqs {}
    set count [expr {int(round(log10($stop / $start) * $per_decade))}]
    for {set i 0} {$i <= $count} {incr i} {
        lappend freqs [expr {$start * pow(10.0, double($i) / $per_decade)}]
    }
    return $freqs
}

# Butterworth magnitude of order n and corner fc, in dB.
proc butterworth {freqs fc n {gain_db 0.0}} {
    set gains {}
    foreach f $freqs {
        lappend gains [expr {$gain_db - 10.0 * log10(1.0 + pow($f / $fc, 2 * $n))}]
    }
    return $gains
}

# Second-order low-pass of quality factor q.
proc lowpass2 {freqs f0 q} {
    set gains {}
    foreach f $freqs {
        set x [expr {$f / $f0}]
        lappend gains [expr {-10.0 * log10(pow(1.0 - $x * $x, 2) + pow($x / $q, 2))}]
    }
    return $gains
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# FREQUENCY RESPONSE

test response-butterworth {4th-order Butterworth at 1 MHz} -body {
    set freqs [log_grid 1e3 1e7 40]
    set r [mongmrc::response $freqs [butterworth $freqs 1e6 4]]
    list [near [dict get $r f3db_hz] 1e6 2e3] \
        [near [dict get $r peaking_db] 0.0 1e-9] \
        [near [dict get $r atten_4mhz_db] [expr {10.0 * log10(1.0 + pow(4.0, 8))}] 0.05] \
        [near [dict get $r gain_700k_db] [expr {-10.0 * log10(1.0 + pow(0.7, 8))}] 0.01]
} -result {1 1 1 1}

test response-scaled {corner at 2 MHz and 1 dB of gain read relative to the low-frequency gain} -body {
    set freqs [log_grid 1e3 1e7 40]
    set r [mongmrc::response $freqs [butterworth $freqs 2e6 4 1.0]]
    list [near [dict get $r f3db_hz] 2e6 4e3] [near [dict get $r g0_db] 1.0 1e-6] \
        [near [dict get $r atten_4mhz_db] [expr {10.0 * log10(1.0 + pow(2.0, 8))}] 0.05] \
        [near [dict get $r gain_700k_db] [expr {-10.0 * log10(1.0 + pow(0.35, 8))}] 0.01] \
        [near [dict get $r gain_knee_db] [expr {-10.0 * log10(1.0 + pow(0.7, 8))}] 0.01]
} -result {1 1 1 1 1}

test response-peaking {second-order peak of Q 1.307} -body {
    set q 1.307
    set freqs [log_grid 1e3 1e7 200]
    set r [mongmrc::response $freqs [lowpass2 $freqs 1e6 $q]]
    set expected [expr {20.0 * log10($q / sqrt(1.0 - 1.0 / (4.0 * $q * $q)))}]
    near [dict get $r peaking_db] $expected 0.01
} -result 1

test response-sign {a rising response has no -3 dB fall} -body {
    set freqs [log_grid 1e3 1e7 40]
    set gains {}
    foreach g [butterworth $freqs 1e6 4] {lappend gains [expr {-$g}]}
    mongmrc::response $freqs $gains
} -returnCodes error -match glob -result {no -3 dB crossing*}

test response-order {frequencies out of order} -body {
    mongmrc::response {1e3 1e5 1e4 1e7} {0 -1 -2 -60}
} -returnCodes error -result {frequencies must rise}

test response-short-sweep {the sweep misses 4 MHz} -body {
    set freqs [log_grid 1e3 3e6 40]
    mongmrc::response $freqs [butterworth $freqs 1e6 4]
} -returnCodes error -match glob -result {frequency * outside*}

test response-mismatch {gain list shorter than frequency list} -body {
    mongmrc::response {1e3 1e4 1e5} {0 -1}
} -returnCodes error -match glob -result {response needs*}

# NOISE SHARES

set summary {inoise_total = 5.0e-05
inoise_total.m.x1.mn = 3.0e-05
inoise_total.m.x1.mn.id = 2.9e-05
inoise_total.m.x1.mn.1overf = 0.5e-05
inoise_total.r.x2 = 4.0e-05
inoise_total.r.x2.thermal = 4.0e-05
onoise_total = 1.0e-04}

test shares-order {the larger device leads, parts are not devices} -body {
    set result {}
    foreach pair [mongmrc::noise_shares $summary inoise_total] {
        lappend result [lindex $pair 0] [format %.2f [lindex $pair 1]]
    }
    set result
} -result {r.x2 0.64 m.x1.mn 0.36}

test shares-swapped {the same with the two devices listed the other way} -body {
    set swapped [string map {3.0e-05 4.0e-05 4.0e-05 3.0e-05} $summary]
    lassign [lindex [mongmrc::noise_shares $swapped inoise_total] 0] device share
    list $device [format %.2f $share]
} -result {m.x1.mn 0.64}

test shares-garbled {a line with no number fails} -body {
    mongmrc::noise_shares "inoise_total = 5e-5\ninoise_total.m.x1 = abc" inoise_total
} -returnCodes error -match glob -result {unreadable printed line*}

test shares-no-total {a summary without its total fails} -body {
    mongmrc::noise_shares "inoise_total.m.x1 = 3e-5" inoise_total
} -returnCodes error -match glob -result {*has no inoise_total}

# TRIM PICK

proc row {tc1 tcc f3db g700 {peak 0.0}} {
    dict create tc1 $tc1 tcc $tcc f3db_hz $f3db peaking_db $peak gain_700k_db $g700 atten_4mhz_db 48.0
}

test pick-nearest {nearest corner wins, in both orders} -body {
    set a [row 7 3 1.03e6 -0.25]
    set b [row 8 4 0.99e6 -0.20]
    list [dict get [mongmrc::pick_codes [list $a $b]] tcc] [dict get [mongmrc::pick_codes [list $b $a]] tcc]
} -result {4 4}

test pick-below {a corner below 1 MHz is judged by its distance too} -body {
    set a [row 7 3 0.96e6 -0.25]
    set b [row 8 4 1.05e6 -0.20]
    list [dict get [mongmrc::pick_codes [list $a $b]] tcc] [dict get [mongmrc::pick_codes [list $b $a]] tcc]
} -result {3 3}

test pick-shape {a better corner with a poor shape loses} -body {
    set a [row 2 3 1.001e6 0.40 0.5]
    set b [row 9 3 1.02e6 -0.24]
    list [dict get [mongmrc::pick_codes [list $a $b]] tc1] [dict get [mongmrc::pick_codes [list $b $a]] tc1]
} -result {9 9}

test pick-no-shape {with no good shape the combined error decides} -body {
    set a [row 2 3 1.00e6 0.40 0.6]
    set b [row 9 3 1.10e6 0.30 0.6]
    dict get [mongmrc::pick_codes [list $b $a]] tc1
} -result 2

test pick-empty {an empty table fails} -body {
    mongmrc::pick_codes {}
} -returnCodes error -result {empty trim table}

test pick-garbled {a row without its corner fails} -body {
    mongmrc::pick_codes [list [dict create tc1 7 tcc 3 peaking_db 0 gain_700k_db -0.2]]
} -returnCodes error -result {trim row without f3db_hz}

test gain-error {700 kHz gain against Butterworth, positive when peaked} -body {
    list [format %.3f [mongmrc::gain_error -0.24]] [format %.3f [mongmrc::gain_error 0.26]] \
        [format %.3f [mongmrc::gain_error -0.74]]
} -result {0.003 0.503 -0.497}

test gain-error-garbled {a gain that is not a number fails} -body {
    mongmrc::gain_error -0.2x
} -returnCodes error -result {gain at 700 kHz of -0.2x is not a number}

# TRIM REACH

test reach-ends {lowest and highest well-shaped corner, in both orders} -body {
    set rows [list [row 0 7 0.83e6 -0.30] [row 1 0 1.78e6 -0.20] [row 7 3 1.34e6 -0.24 0.29]]
    set forward [mongmrc::reach $rows]
    set backward [mongmrc::reach [lreverse $rows]]
    list [dict get $forward lowest_hz] [dict get $forward highest_hz] \
        [dict get $backward lowest_hz] [dict get $backward highest_hz]
} -result {0.83e6 1.78e6 0.83e6 1.78e6}

test reach-shape {a drooping or peaking pair does not count} -body {
    set rows [list [row 9 3 1.0e6 -0.24] [row 0 7 0.5e6 -2.3] [row 15 0 1.9e6 0.2 0.8]]
    set reach [mongmrc::reach $rows]
    list [dict get $reach lowest_hz] [dict get $reach highest_hz]
} -result {1.0e6 1.0e6}

test reach-no-shape {a table with no well-shaped pair fails} -body {
    mongmrc::reach [list [row 0 7 0.5e6 -2.3] [row 15 0 1.9e6 0.2 0.8]]
} -returnCodes error -result {no code pair has a Butterworth shape}

test reach-empty {an empty table fails} -body {
    mongmrc::reach {}
} -returnCodes error -result {empty trim table}

test reach-missing {a row without its corner fails} -body {
    mongmrc::reach [list [row 7 3 1.0e6 -0.24] [dict create tc1 8 tcc 3]]
} -returnCodes error -result {trim row without f3db_hz}

test reach-garbled {a corner that is not a number fails} -body {
    mongmrc::reach [list [row 7 3 1.0e6 -0.24] [row 8 3 abc -0.24]]
} -returnCodes error -match glob -result {trim row with a corner of abc}

# MILLER STEP

# Every code pair, the Miller codes at the given corners. The best-shaped C1
# code at Miller code k is 2k, and each C1 code away from it moves the corner
# by 3%, so a wrong pick reads a different step. The gain at 700 kHz points
# two codes higher, as it does on a part whose corner lies below 1 MHz.
proc step_table {corners} {
    set ideal [expr {-10.0 * log10(1.0 + pow(0.7, 8))}]
    set rows {}
    for {set tcc 0} {$tcc < 8} {incr tcc} {
        for {set tc1 0} {$tc1 < 16} {incr tc1} {
            set away [expr {$tc1 - 2 * $tcc}]
            set row [row $tc1 $tcc [expr {[lindex $corners $tcc] * (1.0 + 0.03 * $away)}] \
                [expr {$ideal + 0.1 * ($away - 2)}]]
            lappend rows [dict replace $row gain_knee_db [expr {$ideal + 0.1 * $away}]]
        }
    }
    return $rows
}

test step-known {falling corners, the largest step first} -body {
    set step [mongmrc::miller_step [step_table {1.30e6 1.20e6 1.12e6 1.05e6 1.00e6 0.95e6 0.90e6 0.86e6}]]
    list [format %.3f [dict get $step step_pct]] [dict get $step tcc] [lindex [dict get $step codes] 3]
} -result {8.333 0 {3 6 1050000.0}}

test step-last {the largest step last, and the same corners rising} -body {
    set corners {1.40e6 1.30e6 1.21e6 1.13e6 1.06e6 1.00e6 0.95e6 0.85e6}
    set falling [mongmrc::miller_step [step_table $corners]]
    set rising [mongmrc::miller_step [step_table [lreverse $corners]]]
    list [format %.3f [dict get $falling step_pct]] [dict get $falling tcc] \
        [format %.3f [dict get $rising step_pct]] [dict get $rising tcc]
} -result {11.765 6 11.765 0}

test step-order {rows in any order give the same step} -body {
    set table [step_table {1.40e6 1.30e6 1.21e6 1.13e6 1.06e6 1.00e6 0.95e6 0.85e6}]
    expr {[dict get [mongmrc::miller_step $table] step_pct] == [dict get [mongmrc::miller_step [lreverse $table]] step_pct]}
} -result 1

test step-tie {of two codes equally near the shape, the lower one counts, in both orders} -body {
    set table [step_table {1.40e6 1.30e6 1.21e6 1.13e6 1.06e6 1.00e6 0.95e6 0.85e6}]
    set gain [expr {-10.0 * log10(1.0 + pow(0.7, 8)) + 0.1}]
    set rows {}
    foreach {tc1 f knee} [list 5 1.12e6 $gain 6 1.13e6 $gain 7 1.14e6 [expr {$gain + 0.1}]] {
        lappend rows [dict replace [row $tc1 3 $f -0.24] gain_knee_db $knee]
    }
    set table [lreplace $table 53 55 {*}$rows]
    list [lrange [lindex [dict get [mongmrc::miller_step $table] codes] 3] 0 1] \
        [lrange [lindex [dict get [mongmrc::miller_step [lreverse $table]] codes] 3] 0 1]
} -result {{3 5} {3 5}}

test step-no-miller {a table without one Miller code fails} -body {
    set table [lmap r [step_table {1.3e6 1.2e6 1.1e6 1.0e6 0.95e6 0.9e6 0.85e6 0.8e6}] {
        if {[dict get $r tcc] == 5} continue
        set r
    }]
    mongmrc::miller_step $table
} -returnCodes error -result {trim table has no row at Miller code 5}

test step-lacks-pair {a table without one pair fails} -body {
    mongmrc::miller_step [lreplace [step_table {1.3e6 1.2e6 1.1e6 1.0e6 0.95e6 0.9e6 0.85e6 0.8e6}] 40 40]
} -returnCodes error -result {trim table lacks tc1 8 tcc 2}

test step-twice {a pair listed twice fails} -body {
    set table [step_table {1.3e6 1.2e6 1.1e6 1.0e6 0.95e6 0.9e6 0.85e6 0.8e6}]
    mongmrc::miller_step [linsert $table 0 [lindex $table 20]]
} -returnCodes error -result {trim table holds tc1 4 tcc 1 twice}

test step-garbled {garbled rows fail} -body {
    set table [step_table {1.3e6 1.2e6 1.1e6 1.0e6 0.95e6 0.9e6 0.85e6 0.8e6}]
    set results {}
    set knee {gain_knee_db -0.2}
    foreach bad [list [dict merge [row 4 1 abc -0.2] $knee] [dict merge [row 4 1 NaN -0.2] $knee] \
            [dict merge [row 4 1 1.1e6 -0.2x] $knee] [dict merge [row 4 8 1.1e6 -0.2] $knee] \
            [dict merge [row 4.5 1 1.1e6 -0.2] $knee] [dict create tc1 4 tcc 1 f3db_hz 1.1e6] \
            [row 4 1 1.1e6 -0.2] [dict merge [row 4 1 1.1e6 -0.2] {gain_knee_db -0.2x}]] {
        catch {mongmrc::miller_step [lreplace $table 20 20 $bad]} message
        lappend results $message
    }
    join $results \n
} -result {trim row with a corner of abc
trim row at tc1 4 tcc 1 with a corner of NaN
gain at 700 kHz of -0.2x is not a number
trim row at tc1 4 tcc 8 is no code pair
trim row at tc1 4.5 tcc 1 is no code pair
trim row without peaking_db
trim row without gain_knee_db
gain at 0.7 times the corner of -0.2x is not a number}

test step-empty {an empty table fails} -body {
    mongmrc::miller_step {}
} -returnCodes error -result {trim table has no row at Miller code 0}

# TONES

proc sampled {step stop components} {
    set times {}
    set values {}
    set pi [expr {acos(-1.0)}]
    set count [expr {int(round($stop / $step))}]
    for {set i 0} {$i <= $count} {incr i} {
        set t [expr {$i * $step}]
        set v 0.0
        foreach {amplitude f phase} $components {
            set v [expr {$v + $amplitude * sin(2.0 * $pi * $f * $t + $phase)}]
        }
        lappend times $t
        lappend values $v
    }
    return [list $times $values]
}

test tone-two {two tones read apart} -body {
    lassign [sampled 5e-9 31e-6 {0.1 200e3 0.3 0.01 4e6 1.1}] times values
    list [near [mongmrc::tone $times $values 200e3 11e-6 31e-6] 0.1 1e-5] \
        [near [mongmrc::tone $times $values 4e6 11e-6 31e-6] 0.01 1e-5]
} -result {1 1}

test tone-hd3 {a third harmonic 55 dB down} -body {
    set third [expr {0.4 * pow(10.0, -55.0 / 20.0)}]
    lassign [sampled 5e-9 50e-6 [list 0.4 100e3 0.0 $third 300e3 0.7]] times values
    set ratio [expr {[mongmrc::tone $times $values 300e3 30e-6 50e-6] / [mongmrc::tone $times $values 100e3 30e-6 50e-6]}]
    near [mongmrc::db $ratio] -55.0 0.05
} -result 1

test tone-window {a window of no whole periods fails} -body {
    lassign [sampled 5e-9 31e-6 {0.1 200e3 0.0}] times values
    mongmrc::tone $times $values 200e3 11e-6 30e-6
} -returnCodes error -match glob -result {window is not*}

test tone-short {samples that stop early fail} -body {
    lassign [sampled 5e-9 20e-6 {0.1 200e3 0.0}] times values
    mongmrc::tone $times $values 200e3 11e-6 31e-6
} -returnCodes error -match glob -result {the samples do not cover*}

test db-negative {a negative ratio has no level} -body {
    mongmrc::db -0.5
} -returnCodes error -match glob -result {ratio*}

# LOOPS

# Integrator wu/s with one more pole p, both in Hz.
proc integrator {freqs wu p {sign 1.0}} {
    set reals {}
    set imags {}
    foreach f $freqs {
        set x [expr {$f / $p}]
        set magnitude [expr {$sign * $wu / $f}]
        # wu/(j f) / (1 + j f/p) = magnitude * (-x - j) / (1 + x^2)
        lappend reals [expr {-$magnitude * $x / (1.0 + $x * $x)}]
        lappend imags [expr {-$magnitude / (1.0 + $x * $x)}]
    }
    return [list $reals $imags]
}

# Unity crossing of wu/(f sqrt(1 + (f/p)^2)), solved exactly.
proc integrator_margin {wu p} {
    set a [expr {1.0 / ($p * $p)}]
    set f [expr {sqrt((-1.0 + sqrt(1.0 + 4.0 * $a * $wu * $wu)) / (2.0 * $a))}]
    return [expr {90.0 - atan($f / $p) * 180.0 / acos(-1.0)}]
}

test margin-integrator {integrator at 2.81 MHz with a pole at 50 MHz} -body {
    set freqs [log_grid 1e4 1e9 40]
    lassign [integrator $freqs 2.81e6 50e6] reals imags
    set m [mongmrc::phase_margin $freqs $reals $imags]
    list [near [dict get $m margin_deg] [integrator_margin 2.81e6 50e6] 0.2] \
        [near [dict get $m unity_hz] 2.81e6 0.03e6]
} -result {1 1}

test margin-lower {a pole at 5 MHz leaves far less} -body {
    set freqs [log_grid 1e4 1e9 40]
    lassign [integrator $freqs 2.81e6 5e6] reals imags
    near [dict get [mongmrc::phase_margin $freqs $reals $imags] margin_deg] [integrator_margin 2.81e6 5e6] 0.3
} -result 1

test margin-sign {positive feedback is refused} -body {
    set freqs [log_grid 1e4 1e9 40]
    lassign [integrator $freqs 2.81e6 50e6 -1.0] reals imags
    mongmrc::phase_margin $freqs $reals $imags
} -returnCodes error -match glob -result {loop gain phase*}

test margin-low {a loop gain under 1 fails} -body {
    set freqs [log_grid 1e4 1e9 40]
    lassign [integrator $freqs 1e3 50e6] reals imags
    mongmrc::phase_margin $freqs $reals $imags
} -returnCodes error -match glob -result {loop gain is below 1*}

# WAVEFORMS

proc settling_wave {tau start step stop from} {
    set times {}
    set values {}
    for {set t 0.0} {$t <= $stop + 1e-15} {set t [expr {$t + $step}]} {
        lappend times $t
        lappend values [expr {$t < $start ? $from : 0.9 + ($from - 0.9) * exp(-($t - $start) / $tau)}]
    }
    return [list $times $values]
}

test settling-rising {exponential from 0.5 V below, tau 1 us} -body {
    lassign [settling_wave 1e-6 1e-6 5e-9 30e-6 0.4] times values
    near [mongmrc::settling $times $values 1e-6 0.01 2e-6] [expr {1e-6 * log(0.5 / 0.01)}] 0.02e-6
} -result 1

test settling-falling {the same from 0.2 V above, tau 2 us} -body {
    lassign [settling_wave 2e-6 1e-6 5e-9 30e-6 1.1] times values
    near [mongmrc::settling $times $values 1e-6 0.01 2e-6] [expr {2e-6 * log(0.2 / 0.01)}] 0.02e-6
} -result 1

test settling-never {a waveform still moving fails} -body {
    lassign [settling_wave 20e-6 1e-6 5e-9 30e-6 0.4] times values
    mongmrc::settling $times $values 1e-6 0.01 2e-6
} -returnCodes error -match glob -result {waveform has not settled*}

test mean-sine {mean of an offset sine over whole periods} -body {
    lassign [sampled 20e-9 70e-6 {0.2 100e3 0.0}] times values
    set shifted {}
    foreach v $values {lappend shifted [expr {$v + 3e-7}]}
    near [mongmrc::mean $times $shifted 40e-6 70e-6] 3e-7 1e-9
} -result 1

test mean-outside {a window past the end fails} -body {
    mongmrc::mean {0 1 2} {1 1 1} 1 3
} -returnCodes error -match glob -result {window*}

test falls-ramp {a falling ramp crosses half at its middle} -body {
    near [mongmrc::falls {0 1e-6 2e-6 3e-6} {1.8 1.8 0 0} 0 0.9] 1.5e-6 1e-12
} -result 1

test falls-never {a rising ramp never falls} -body {
    mongmrc::falls {0 1e-6 2e-6} {0 1 1.8} 0 0.9
} -returnCodes error -match glob -result {waveform never falls*}

# Exponential approach to final from final + offset, starting at start.
proc approach_wave {tau start offset {final 0.9} {step 5e-9} {stop 30e-6}} {
    set times {}
    set values {}
    set count [expr {int(round($stop / $step))}]
    for {set i 0} {$i <= $count} {incr i} {
        set t [expr {$i * $step}]
        lappend times $t
        lappend values [expr {$t < $start ? $final + $offset : $final + $offset * exp(-($t - $start) / $tau)}]
    }
    return [list $times $values]
}

test tau-falling {0.24 V above final, tau 1.15 us} -body {
    lassign [approach_wave 1.15e-6 2e-6 0.24] times values
    near [mongmrc::time_constant $times $values 0.9 2.2e-6 3e-3] 1.15e-6 0.023e-6
} -result 1

test tau-rising {0.3 V below final, tau 0.5 us} -body {
    lassign [approach_wave 0.5e-6 2e-6 -0.3] times values
    near [mongmrc::time_constant $times $values 0.9 2.2e-6 3e-3] 0.5e-6 0.01e-6
} -result 1

test tau-release {after release the fit starts 0.2 us later and ends at 3 mV} -body {
    lassign [approach_wave 1.15e-6 2e-6 0.24] times values
    set fit [mongmrc::release_tau $times $values 0.9 2e-6]
    list [near [dict get $fit tau_s] 1.15e-6 0.023e-6] [near [dict get $fit from_s] 2.2e-6 1e-12] \
        [near [dict get $fit to_s] [expr {2e-6 + 1.15e-6 * log(0.24 / 3e-3)}] 10e-9]
} -result {1 1 1}

test tau-fast {settled within 3 mV by 0.2 us after release, fitted from release} -body {
    lassign [approach_wave 30e-9 2e-6 -0.05] times values
    set fit [mongmrc::release_tau $times $values 0.9 2e-6]
    list [near [dict get $fit tau_s] 30e-9 0.6e-9] [near [dict get $fit from_s] 2e-6 1e-12]
} -result {1 1}

test tau-none {never 3 mV from final after release gives 0 and no samples} -body {
    lassign [approach_wave 1e-6 2e-6 2e-3] times values
    set fit [mongmrc::release_tau $times $values 0.9 2e-6]
    list [dict get $fit tau_s] [dict get $fit points]
} -result {0.0 0}

test tau-few {four samples are too few to fit} -body {
    mongmrc::time_constant {0 1e-6 2e-6 3e-6 4e-6} {0.5 0.3 0.2 0.15 0.101} 0.1 0 3e-3
} -returnCodes error -match glob -result {only 4 samples lie more than 3e-3 from 0.1*}

test tau-garbled {a sample that is not a number fails} -body {
    lassign [approach_wave 1e-6 2e-6 0.2] times values
    lset values 500 abc
    mongmrc::time_constant $times $values 0.9 2.2e-6 3e-3
} -returnCodes error -result {waveform sample abc is not a number}

test tau-nan {a NaN sample fails} -body {
    lassign [approach_wave 1e-6 2e-6 0.2] times values
    lset values 500 NaN
    mongmrc::release_tau $times $values 0.9 2e-6
} -returnCodes error -result {waveform sample NaN is not a number}

test tau-growing {a distance that grows fails} -body {
    lassign [approach_wave -2e-6 2e-6 0.01 0.9 5e-9 4e-6] times values
    mongmrc::time_constant $times $values 0.9 2.2e-6 3e-3
} -returnCodes error -match glob -result {the distance from final does not shrink*}

test tau-lists {time and value lists of different lengths fail} -body {
    mongmrc::time_constant {0 1 2 3 4 5} {1 0.5 0.25 0.12 0.06} 0 0 1e-3
} -returnCodes error -result {a waveform needs matching time and value lists}

test value-ramp {a ramp read between samples} -body {
    list [mongmrc::value_at {0 1e-6 2e-6} {0.0 1.0 3.0} 1.5e-6] [mongmrc::value_at {0 1e-6 2e-6} {0.0 1.0 3.0} 0]
} -result {2.0 0.0}

test value-outside {a time past the end fails} -body {
    mongmrc::value_at {0 1e-6 2e-6} {0.0 1.0 3.0} 3e-6
} -returnCodes error -result {time 3e-6 lies outside the waveform}

# FILES

test columns-garbled {a garbled line fails} -body {
    mongmrc::read_columns [file join [file dirname [info script]] garbled_response.txt]
} -returnCodes error -match glob -result {not a finite number*}

test columns-nan {nan and inf in a data file fail} -body {
    set nan [catch {mongmrc::read_columns [makeFile "1e3 -0.1\n2e3 nan\n" nan_columns.txt]} nan_message]
    set inf [catch {mongmrc::read_columns [makeFile "1e3 -inf\n2e3 -0.2\n" inf_columns.txt]} inf_message]
    list $nan [string match "not a finite number*2e3 nan" $nan_message] $inf [string match "not a finite number*1e3 -inf" $inf_message]
} -result {1 1 1 1}

test columns-missing {a missing file fails} -body {
    mongmrc::read_columns [file join [file dirname [info script]] no_such_file.txt]
} -returnCodes error -match glob -result {missing data file*}

test columns-empty {an empty file fails} -body {
    mongmrc::read_columns [file join [file dirname [info script]] empty.txt]
} -returnCodes error -match glob -result {no data*}

cleanupTests
