package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root tcl model.tcl]

set folder [file join $root build tests model]
file delete -force $folder
file mkdir $folder

# The testbench writes the ideal Butterworth parameters beside itself, which
# the standalone runs below reuse and spoil.
exec iverilog -g2012 -s mongmrc_tb -o [file join $folder mongmrc_tb.vvp] \
    [file join $root model mongmrc.sv] [file join $root model mongmrc_tb.sv]
set program [model::compile $folder]
set ideal [file join $folder mongmrc_tb_parameters.txt]

proc spoiled {name edit} {
    global folder ideal
    set channel [open $ideal]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    set channel [open [file join $folder $name.txt] w]
    puts $channel [join [apply [list lines $edit] $lines] \n]
    close $channel
    return [file join $folder $name.txt]
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# TESTBENCH

test model-testbench {the testbench passes every check on the ideal filter} -body {
    set output [exec sh -c "cd '$folder' && vvp -n mongmrc_tb.vvp"]
    regexp -line {^mongmrc_tb: (\d+) passed, 0 failed$} $output -> count
    expr {$count >= 10}
} -result 1

# STANDALONE RUN

test model-standalone {the standalone run reads its file and prints the ideal corner} -body {
    set figures [model::run $program $ideal 7 3]
    list [near [dict get $figures f3db_hz] 1e6 1e3] [near [dict get $figures g0_db] 0.0 1e-3]
} -result {1 1}

test model-missing-file {a missing parameter file fails the run} -body {
    model::run $program [file join $folder no_such_file.txt] 7 3
} -returnCodes error -match glob -result {*cannot open parameter file*}

test model-empty-file {an empty parameter file fails the run} -body {
    set file [file join $folder empty.txt]
    close [open $file w]
    model::run $program $file 7 3
} -returnCodes error -match glob -result {*parameter source_ohm is missing*}

test model-missing-parameter {a file without one code's Miller bank fails the run} -body {
    model::run $program [spoiled missing {lsearch -all -inline -not -glob $lines "s2.cc_f.5 *"}] 7 3
} -returnCodes error -match glob -result {*s2.cc_f.5 is missing*}

test model-not-a-number {a value that is not a number fails the run} -body {
    model::run $program [spoiled word {lmap line $lines {regsub {^(r_ohm) .*} $line {\1 eight}}}] 7 3
} -returnCodes error -match glob -result {*is not a name and a number: r_ohm eight*}

test model-extra-field {a line with a third field fails the run} -body {
    model::run $program [spoiled extra {lmap line $lines {regsub {^(r_ohm .*)$} $line {\1 ohm}}}] 7 3
} -returnCodes error -match glob -result {*is not a name and a number*}

test model-unknown {an unknown parameter fails the run} -body {
    model::run $program [spoiled unknown {concat $lines [list "s3.gm1_s 1e-3"]}] 7 3
} -returnCodes error -match glob -result {*unknown parameter s3.gm1_s*}

test model-twice {a parameter given twice fails the run} -body {
    model::run $program [spoiled twice {concat $lines [list "r_ohm 9000"]}] 7 3
} -returnCodes error -match glob -result {*r_ohm given twice*}

test model-negative {a negative capacitance fails the run} -body {
    model::run $program [spoiled negative {lmap line $lines {regsub {^(s1.c1_f.7) .*} $line {\1 -1e-12}}}] 7 3
} -returnCodes error -match glob -result {*s1.c1_f.7 = -1e-12 is below*}

test model-bad-code {a code out of range fails the run} -body {
    model::run $program $ideal 16 3
} -returnCodes error -match glob -result {*+tc1=16 is not a code*}

test model-no-code {a run without its Miller code fails} -body {
    exec vvp -n $program +params=$ideal +tc1=7
} -returnCodes error -match glob -result {*missing +tcc=CODE*}

cleanupTests
