package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. .. tcl plots.tcl]

# A run folder of one corner for each bench, with three code pairs in the
# trim sweep and the middle one picked.
proc sample_run {} {
    set base [makeDirectory plots_run]
    foreach bench {trim noise wake} {
        file mkdir [file join $base $bench tt]
    }
    set cells "* The cells of bench trim\n* mongmrc_ota, extracted by Magic\n.subckt mongmrc_ota vdd vss inp inn\n.ends mongmrc_ota\n"
    set trim [file join $base trim tt]
    makeFile "noise share 12.0% inoise_total.m1\npicked tc1 9 tcc 2\n" bench.log $trim
    makeFile "8 2 -0.1 950000.0 0.0 47.1 -0.30\n9 2 -0.1 1003000.0 0.0 46.5 -0.25\n10 2 -0.1 1050000.0 0.1 45.9 -0.20\n" trim_table.txt $trim
    makeFile "1.0e3 -0.10\n1.0e4 -0.10\n1.0e6 -3.02\n1.0e7 -80.5\n" trim_1.txt $trim
    makeFile $cells cells.spice $trim
    set noise [file join $base noise tt]
    makeFile " 1.0e3 3.0e-08 \n 1.0e4 2.5e-08 \n 1.0e5 2.0e-08 \n" noise_spectrum.txt $noise
    makeFile [string map {"bench trim" "bench noise"} $cells] cells.spice $noise
    set wake [file join $base wake tt]
    makeFile " 0.0 1.0 1.8 1.8\n 1.0e-6 1.0 1.8 1.8\n 2.0e-6 0.9 1.2 0.0\n 3.0e-6 0.9 0.0 0.0\n" wake.txt $wake
    makeFile [string map {"extracted by Magic\n" "\n"} $cells] cells.spice $wake
    return $base
}

proc sample_file {text} {
    makeFile $text plots_sample.txt
}

# KNOWN ANSWERS

test codes-picked {the picked pair from bench.log} -body {
    plots::picked_codes [file join [sample_run] trim tt]
} -result {9 2}

test codes-index {the picked pair's place in the sweep} -body {
    plots::sweep_index [file join [sample_run] trim tt] 9 2
} -result 1

test response-read {the picked pair's response and the op-amp netlist} -body {
    set reading [plots::read_response [sample_run] tt]
    list [dict get $reading tc1] [dict get $reading tcc] [dict get $reading index] \
        [llength [dict get $reading rows]] [lindex [dict get $reading rows] 2] [dict get $reading opamp]
} -result {9 2 1 4 {1.0e6 -3.02} {mongmrc_ota extracted by Magic}}

test noise-read {density in nV/rtHz} -body {
    lmap row [dict get [plots::read_noise [sample_run] tt] rows] {format "%g %.3f" {*}$row}
} -result {{1000 30.000} {10000 25.000} {100000 20.000}}

test wake-read {time in us, the release of power-down, a schematic op-amp} -body {
    set reading [plots::read_wake [sample_run] tt]
    list [lindex [dict get $reading rows] 2] [format %.3f [dict get $reading release_us]] [dict get $reading opamp]
} -result {{2.0 0.9 1.2 0.0} 1.500 {mongmrc_ota from its schematic}}

test run-single {single runs have no report beside them} -body {
    plots::describe_run [sample_run]
} -result {single bench runs, with no report.json beside them}

test run-report {a whole run is named by its report} -body {
    set base [file join [makeDirectory plots_whole] spec]
    file mkdir $base
    makeFile {{"name": "mongmrc", "verdict": "OPEN", "not_run": []}} report.json [file dirname $base]
    plots::describe_run $base
} -match glob -result {the signoff run of mongmrc reported on * (verdict OPEN)}

# BAD INPUT

test run-partial {a run that left checks out fails} -body {
    set base [file join [makeDirectory plots_partial] spec]
    file mkdir $base
    makeFile {{"name": "mongmrc", "verdict": "PARTIAL", "not_run": ["spec"]}} report.json [file dirname $base]
    plots::describe_run $base
} -returnCodes error -match glob -result {*left checks out*}

test folder-missing {a missing corner folder fails} -body {
    plots::read_response [sample_run] ss_cold
} -returnCodes error -match glob -result {missing run folder */trim/ss_cold}

test codes-missing {a missing bench.log fails} -body {
    set base [sample_run]
    file delete [file join $base trim tt bench.log]
    plots::read_response $base tt
} -returnCodes error -match glob -result {missing */trim/tt/bench.log}

test codes-none {a bench.log without a pick fails} -body {
    set base [sample_run]
    makeFile "noise share 12.0% inoise_total.m1\n" bench.log [file join $base trim tt]
    plots::picked_codes [file join $base trim tt]
} -returnCodes error -match glob -result {*does not name exactly one picked code pair}

test codes-range {a pick outside the bank fails} -body {
    set base [sample_run]
    makeFile "picked tc1 16 tcc 2\n" bench.log [file join $base trim tt]
    plots::picked_codes [file join $base trim tt]
} -returnCodes error -match glob -result {*picks tc1 16, which is no code}

test codes-absent {a pick that the trim table lacks fails} -body {
    plots::sweep_index [file join [sample_run] trim tt] 3 7
} -returnCodes error -match glob -result {*lacks tc1 3 tcc 7}

test table-garbled {a garbled trim table fails} -body {
    set base [sample_run]
    makeFile "8 2 -0.1 950000.0 0.0 47.1\n" trim_table.txt [file join $base trim tt]
    plots::sweep_index [file join $base trim tt] 8 2
} -returnCodes error -match glob -result {garbled line in *trim_table.txt: 8 2*}

test response-missing {a missing response file fails} -body {
    set base [sample_run]
    file delete [file join $base trim tt trim_1.txt]
    plots::read_response $base tt
} -returnCodes error -match glob -result {missing data file */trim_1.txt}

test response-short {a response that stops short of 10 MHz fails} -body {
    set base [sample_run]
    makeFile "1.0e3 -0.10\n1.0e6 -3.02\n" trim_1.txt [file join $base trim tt]
    plots::read_response $base tt
} -returnCodes error -match glob -result {trim_1.txt * does not span 10 kHz to 10 MHz}

test columns-nan {nan is refused} -body {
    plots::columns [sample_file "1.0e3 -0.1\n2.0e3 nan\n"] 2
} -returnCodes error -match glob -result {not a finite number in *: 2.0e3 nan}

test columns-word {a word is refused} -body {
    plots::columns [file join [file dirname [info script]] garbled_response.txt] 2
} -returnCodes error -match glob -result {not a finite number in *garbled_response.txt: 4.0e3 nan-ish}

test columns-short {a line short of columns is refused} -body {
    plots::columns [sample_file "0.0 1.0 1.8 1.8\n1.0e-9 1.0 1.8\n"] 4
} -returnCodes error -match glob -result {short line in *: 1.0e-9 1.0 1.8}

test columns-order {a scale that does not rise is refused} -body {
    plots::columns [sample_file "1.0e3 -0.1\n1.0e3 -0.2\n"] 2
} -returnCodes error -match glob -result {the first column of * does not rise at 1.0e3}

test columns-empty {an empty file is refused} -body {
    plots::columns [file join [file dirname [info script]] empty.txt] 2
} -returnCodes error -match glob -result {no data in *empty.txt}

test noise-missing {a noise run without its spectrum fails} -body {
    set base [sample_run]
    file delete [file join $base noise tt noise_spectrum.txt]
    plots::read_noise $base tt
} -returnCodes error -match glob -result {missing data file */noise_spectrum.txt}

test wake-stuck {a wake run whose power_down never falls fails} -body {
    set base [sample_run]
    makeFile " 0.0 1.0 1.8 1.8\n 1.0e-6 1.0 1.8 1.8\n" wake.txt [file join $base wake tt]
    plots::read_wake $base tt
} -returnCodes error -match glob -result {power_down never falls in *wake.txt}

test cells-missing {a run without its cells fails} -body {
    set base [sample_run]
    file delete [file join $base noise tt cells.spice]
    plots::read_noise $base tt
} -returnCodes error -match glob -result {missing */noise/tt/cells.spice}

cleanupTests
