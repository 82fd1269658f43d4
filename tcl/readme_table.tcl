# Copies the results table of the last whole signoff run into README.md and
# doc/datasheet.md, between their marker lines, with the run's verdict.
package require Tcl 8.6
package require json

set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build signoff mongmrc]

proc slurp {file} {
    if {![file exists $file]} {
        puts stderr "readme_table: missing $file; run make test first"
        exit 1
    }
    set channel [open $file]
    set text [read $channel]
    close $channel
    return $text
}

set report [json::json2dict [slurp [file join $out report.json]]]
if {[dict exists $report not_run] && [llength [dict get $report not_run]] > 0} {
    puts stderr "readme_table: the last run left checks out ([dict get $report not_run]); run the whole signoff"
    exit 1
}
set table [string trim [slurp [file join $out spec table.md]]]
if {![string match "| Row |*" $table]} {
    puts stderr "readme_table: spec/table.md has no table"
    exit 1
}

set lines [list \
    "Every figure below comes from one whole signoff run (\`make test\`) at all five corners. mongmrc_ota is simulated from its extracted layout (capacitance only) and the banks, the Miller decoder and the bias block from their schematics, which the table's status calls the schematic. The model row compares the SystemVerilog model, with its parameters from block runs at the same corner, against transistor runs of the whole filter. Verdict of that run: [dict get $report verdict]." \
    "" $table]

set begin "<!-- results table: written by tcl/readme_table.tcl from the signoff run's spec/table.md -->"
set end "<!-- end of results table -->"
foreach page [list [file join $root README.md] [file join $root doc datasheet.md]] {
    set text [slurp $page]
    set first [string first $begin $text]
    set last [string first $end $text]
    if {$first < 0 || $last < $first} {
        puts stderr "readme_table: [file tail $page] lacks its marker lines"
        exit 1
    }
    set text "[string range $text 0 [expr {$first + [string length $begin] - 1}]]\n[join $lines \n]\n[string range $text $last end]"
    set channel [open $page w]
    puts -nonewline $channel $text
    close $channel
}
