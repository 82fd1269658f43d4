package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root tcl model.tcl]

set folder [file join $root build tests model_bench]
file delete -force $folder
file mkdir $folder

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc relative {value expected tolerance} {
    expr {abs($value / $expected - 1.0) <= $tolerance}
}

# Complex arithmetic on {re im} pairs.
proc cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set size [expr {$br * $br + $bi * $bi}]
    list [expr {($ar * $br + $ai * $bi) / $size}] [expr {($ai * $br - $ar * $bi) / $size}]
}

# KNOWN OP-AMP
# A Miller op-amp with DC gain a0, dominant pole where gm1*gm2*Zo/Cc meets
# a0, a Miller zero of time constant zero_s, an output pole at pole_hz, and
# the output impedance falling from ro to zo past the dominant pole.
proc opamp_rows {gm1 cc cin a0 gm2 zo ro pole_hz zero_s} {
    set pi [expr {acos(-1.0)}]
    set share [expr {$gm2 * $zo}]
    set wb [expr {$gm1 * $share / ($cc * $a0)}]
    set rows {}
    foreach f {10 100 1e3 1e4 1e5 1e6 1e7 1e8} {
        set w [expr {2.0 * $pi * $f}]
        set pole [list 1.0 [expr {$w / (2.0 * $pi * $pole_hz)}]]
        set integrator [cdiv [list [expr {$gm1 * $share / $cc}] 0.0] [list $wb $w]]
        set av [cdiv [cmul $integrator [list 1.0 [expr {-$w * $zero_s}]]] $pole]
        set tail [cdiv [list [expr {($ro - $zo) * $wb}] 0.0] [list $wb $w]]
        set zout [cdiv [list [expr {$zo + [lindex $tail 0]}] [lindex $tail 1]] $pole]
        lappend rows [list $f $av $zout [list 0.0 [expr {$w * $cc}]] [list 0.0 [expr {$w * $cin}]]]
    }
    return $rows
}

proc write_rows {name rows} {
    global folder
    set channel [open [file join $folder $name] w]
    foreach row $rows {
        puts $channel [join [concat {*}$row] " "]
    }
    close $channel
    return [file join $folder $name]
}

# OP-AMP PARAMETERS

foreach {case zero_s} {rhp 7e-9 lhp -2e-9} {
    test model-opamp-$case "parameters of a known op-amp, Miller zero $zero_s s" -body {
        set p [model::opamp [opamp_rows 0.72e-3 42e-12 0.38e-12 4300.0 1.47e-3 660.0 31e3 300e6 $zero_s] 0.72e-3]
        list [relative [dict get $p a0] 4300.0 2e-3] [relative [dict get $p zo_ohm] 660.0 2e-3] \
            [relative [dict get $p gm2_s] 1.47e-3 1e-3] \
            [relative [dict get $p ro_ohm] 31e3 2e-3] [relative [dict get $p cc_f] 42e-12 1e-9] \
            [relative [dict get $p cin_f] 0.38e-12 1e-9] [relative [dict get $p pole_hz] 300e6 0.02] \
            [relative [dict get $p zero_s] $zero_s 0.02]
    } -result {1 1 1 1 1 1 1 1}
}

test model-opamp-no-band {a sweep without the 1 MHz point fails} -body {
    set rows [opamp_rows 0.72e-3 42e-12 0.38e-12 4300.0 1.47e-3 660.0 31e3 300e6 7e-9]
    model::opamp [lreplace $rows 5 5] 0.72e-3
} -returnCodes error -match glob -result {no point at 1.0e6 Hz*}

test model-opamp-inductive {a Miller bank that reads inductive fails} -body {
    set rows [opamp_rows -0.72e-3 -42e-12 0.38e-12 4300.0 1.47e-3 660.0 31e3 300e6 7e-9]
    model::opamp $rows 0.72e-3
} -returnCodes error -match glob -result {*not capacitive*}

test model-opamp-resistance {an output resistance above its DC value fails} -body {
    model::opamp [opamp_rows 0.72e-3 42e-12 0.38e-12 4300.0 1.47e-3 660.0 500.0 300e6 7e-9] 0.72e-3
} -returnCodes error -match glob -result {op-amp output resistance*}

# C1 BANK

test model-series-rc {a 20 pF capacitor behind 12 ohm} -body {
    set w [expr {2.0 * acos(-1.0) * 1e6}]
    set y [cdiv [list 0.0 [expr {$w * 20e-12}]] [list 1.0 [expr {$w * 12.0 * 20e-12}]]]
    set bank [model::series_rc $y 1e6]
    list [relative [dict get $bank c_f] 20e-12 1e-9] [relative [dict get $bank r_ohm] 12.0 1e-9]
} -result {1 1}

test model-series-rc-fixed {a fixed bank reads no resistance} -body {
    set w [expr {2.0 * acos(-1.0) * 1e6}]
    dict get [model::series_rc [list -1e-15 [expr {$w * 20e-12}]] 1e6] r_ohm
} -result 0.0

test model-series-rc-negative {a negative resistance well above the noise fails} -body {
    set w [expr {2.0 * acos(-1.0) * 1e6}]
    model::series_rc [list -1e-6 [expr {$w * 20e-12}]] 1e6
} -returnCodes error -match glob -result {*negative resistance*}

test model-series-rc-inductive {an inductive admittance fails} -body {
    model::series_rc {0.0 -1e-4} 1e6
} -returnCodes error -match glob -result {*not capacitive*}

# RUN FOLDER

test model-rows {complex rows keep frequency and pairs} -body {
    set file [write_rows rows.txt {{1e6 {1 2} {3 4}} {1e7 {5 6} {7 8}}}]
    model::complex_rows $file 2
} -result {{1e6 {1 2} {3 4}} {1e7 {5 6} {7 8}}}

test model-rows-garbled {a word among the numbers fails} -body {
    set file [write_rows garbled.txt {{1e6 {1 2} {3 four}} {1e7 {5 6} {7 8}}}]
    model::complex_rows $file 2
} -returnCodes error -match glob -result {not a finite number*}

test model-rows-short {a line short of its columns fails} -body {
    set file [write_rows short.txt {{1e6 {1 2} {3}} {1e7 {5 6} {7 8}}}]
    model::complex_rows $file 2
} -returnCodes error -match glob -result {short line*}

test model-parameters-missing {a run folder without the block runs fails} -body {
    model::parameters [file join $folder empty]
} -returnCodes error -match glob -result {missing data file*}

# MODEL OUTPUT

set printed "g0_db = -0.0634\nf3db_hz = 985089.52\npeaking_db = 0.1406\natten_4mhz_db = 47.93\ngain_700k_db = -0.0214\nmodel/mongmrc.sv:423: \$finish called at 0 (1s)"

test model-figures {the five figures of a model run} -body {
    set figures [model::read_figures $printed]
    list [dict get $figures f3db_hz] [dict get $figures gain_700k_db] [dict size $figures]
} -result {985089.52 -0.0214 5}

test model-figures-missing {a run without its corner fails} -body {
    model::read_figures [regsub -line {^f3db_hz.*$} $printed ""]
} -returnCodes error -result {model printed no f3db_hz}

test model-figures-stray {a stray line fails} -body {
    model::read_figures "$printed\nVCD info: dumpfile opened"
} -returnCodes error -match glob -result {unreadable model line*}

test model-figures-nan {a corner that is not a number fails} -body {
    model::read_figures [regsub -line {^f3db_hz.*$} $printed "f3db_hz = nan"]
} -returnCodes error -match glob -result {model figure f3db_hz is not a number*}

test model-figures-twice {a figure printed twice fails} -body {
    model::read_figures "$printed\nf3db_hz = 1e6"
} -returnCodes error -result {model figure f3db_hz printed twice}

test model-figures-unknown {an unknown figure fails} -body {
    model::read_figures "$printed\nq = 1"
} -returnCodes error -result {unknown model figure q}

# AGREEMENT

proc rows {args} {
    set rows {}
    foreach {tc1 tcc f} $args {
        lappend rows [dict create tc1 $tc1 tcc $tcc f3db_hz $f]
    }
    return $rows
}

test model-error {a 1.5% low model against 1 MHz} -body {
    near [model::worst_error [rows 7 3 0.985e6] [rows 7 3 1e6]] 1.5 1e-9
} -result 1

test model-error-worst {the worst of two, in both orders and signs} -body {
    set transistor [rows 7 3 1e6 0 0 1.4e6]
    list [near [model::worst_error [rows 7 3 1.01e6 0 0 1.372e6] $transistor] 2.0 1e-9] \
        [near [model::worst_error [rows 7 3 0.98e6 0 0 1.414e6] $transistor] 2.0 1e-9] \
        [near [model::worst_error [rows 0 0 1.414e6 7 3 0.98e6] $transistor] 2.0 1e-9]
} -result {1 1 1}

test model-error-pair {a transistor pair without its model row fails} -body {
    model::worst_error [rows 7 3 1e6] [rows 7 3 1e6 15 7 0.7e6]
} -returnCodes error -result {no model row for tc1 15 tcc 7}

test model-error-corner {a transistor corner of zero fails} -body {
    model::worst_error [rows 7 3 1e6] [rows 7 3 0]
} -returnCodes error -match glob -result {transistor corner of 0*}

test model-error-empty {no transistor rows fails} -body {
    model::worst_error [rows 7 3 1e6] {}
} -returnCodes error -result {no transistor rows}

cleanupTests
