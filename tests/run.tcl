# Runs every tcltest file in tests/cases. Cases named in tests/misses are
# known to fail and are reported without failing the run.
package require tcltest

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
set misses {}
if {[file exists [file join $here misses]]} {
    set channel [open [file join $here misses]]
    foreach line [split [read $channel] \n] {
        if {[regexp {^\s*(\S+)} $line -> name] && ![string match #* $name]} {
            lappend misses $name
        }
    }
    close $channel
}

set passed 0
set failed 0
set missed 0

# TCL TESTS
foreach file [lsort [glob -nocomplain -directory $cases *.test]] {
    set output [exec tclsh $file 2>@1]
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        puts "[file tail $file]: no tcltest summary"
        incr failed
        continue
    }
    if {$skip > 0} {
        puts "[file tail $file]: $skip skipped, which counts as failed"
    }
    incr passed $pass
    set listed 0
    foreach {match name} [regexp -all -inline {==== (\S+) \S.*? FAILED} $output] {
        if {$name in $misses} {
            puts "listed miss: $name"
            incr listed
        }
    }
    incr missed $listed
    incr failed [expr {$fail - $listed}]
    incr failed $skip
}

if {$missed > 0} {
    puts "$missed listed misses"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
