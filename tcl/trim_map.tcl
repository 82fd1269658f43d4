package require Tcl 8.6
source [file join [file dirname [info script]] mongmrc.tcl]

namespace eval trim_map {
    variable root $mongmrc::root
    variable low_mhz 0.95
    variable high_mhz 1.05
    variable colors {#1f5fbf #c0392b #16a085 #e67e22 #000000 #8e44ad}
}

# Errors name the file alone, since they go into the record.
proc trim_map::slurp {file} {
    if {![file isfile $file]} {
        error "missing [file tail $file]"
    }
    return [mongmrc::slurp $file]
}

# CONFIGURATION

# The [[corner]] tables of a configuration as name -> dict of their keys.
# Strings lose their quotes. Other tables and the include line are skipped.
proc trim_map::corners {file} {
    set corners {}
    set current ""
    set table ""
    foreach line [split [slurp $file] \n] {
        set line [string trim [regsub {#.*$} $line ""]]
        if {$line eq ""} continue
        if {[regexp {^\[\[?\s*([^\]\s]+)\s*\]\]?$} $line -> name]} {
            if {$current ne ""} {
                dict set corners [dict get $current name] $current
            }
            set table $name
            set current [expr {$name eq "corner" ? [dict create] : ""}]
            continue
        }
        if {$table ne "corner"} continue
        if {![regexp {^([A-Za-z_]+)\s*=\s*(.+)$} $line -> key value]} {
            error "unreadable line in a corner of $file: $line"
        }
        regexp {^"(.*)"$} $value -> value
        dict set current $key $value
        if {$key ne "name"} continue
        if {[dict exists $corners $value]} {
            error "corner $value appears twice in $file"
        }
    }
    if {$current ne ""} {
        dict set corners [dict get $current name] $current
    }
    dict for {name corner} $corners {
        foreach key {process vdd temp} {
            if {![dict exists $corner $key]} {
                error "corner $name in $file has no $key"
            }
        }
        if {![string is double -strict [dict get $corner temp]]} {
            error "corner $name in $file has a temperature of [dict get $corner temp]"
        }
    }
    return $corners
}

# Words for a corner without its temperature, "ss, R and C high, 1.62 V".
proc trim_map::condition_label {corner} {
    set words [list [dict get $corner process]]
    set res [expr {[dict exists $corner res] ? [dict get $corner res] : "typical"}]
    set cap [expr {[dict exists $corner cap] ? [dict get $corner cap] : "typical"}]
    if {$res eq $cap && $res ne "typical"} {
        lappend words "R and C $res"
    } elseif {$res ne $cap} {
        lappend words "R $res" "C $cap"
    }
    lappend words [format "%.2f V" [dict get $corner vdd]]
    return [join $words ", "]
}

# The points grouped by condition, in the order of their first point, each
# group sorted by temperature: label -> list of {name temp}.
proc trim_map::conditions {corners points} {
    set groups {}
    foreach point $points {
        if {![dict exists $corners $point]} {
            error "point $point is no corner of the configuration"
        }
        set corner [dict get $corners $point]
        dict lappend groups [condition_label $corner] [list $point [dict get $corner temp]]
    }
    dict for {label members} $groups {
        set temps [lmap member $members {lindex $member 1}]
        if {[llength [lsort -unique -real $temps]] != [llength $temps]} {
            error "condition $label has two points at one temperature"
        }
        dict set groups $label [lsort -real -index 1 $members]
    }
    return $groups
}

# READ A POINT

# The trim bench's full table as "tc1 tcc" -> corner in Hz. A row holds tc1,
# tcc, g0_db, f3db_hz, peaking_db, atten_4mhz_db and gain_700k_db.
proc trim_map::read_table {file} {
    set table {}
    foreach line [split [string trim [slurp $file]] \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 7} {
            error "garbled line in [file tail $file]: $line"
        }
        foreach field $fields {
            if {![string is double -strict $field] || $field != $field || abs($field) > 1e30} {
                error "garbled line in [file tail $file]: $line"
            }
        }
        lassign $fields tc1 tcc g0 f3db
        if {![string is integer -strict $tc1] || ![string is integer -strict $tcc] || $f3db <= 0} {
            error "garbled line in [file tail $file]: $line"
        }
        set pair [list [scan $tc1 %d] [scan $tcc %d]]
        if {[dict exists $table $pair]} {
            error "[file tail $file] lists tc1 [lindex $pair 0] tcc [lindex $pair 1] twice"
        }
        dict set table $pair $f3db
    }
    if {[dict size $table] == 0} {
        error "[file tail $file] is empty"
    }
    return $table
}

proc trim_map::read_pick {file} {
    set picks [regexp -all -inline -line {^picked tc1 (\d+) tcc (\d+)\s*$} [slurp $file]]
    if {[llength $picks] != 3} {
        error "[file tail $file] does not name exactly one picked code pair"
    }
    return [list [scan [lindex $picks 1] %d] [scan [lindex $picks 2] %d]]
}

# The cells of a run and where each came from, as "NAME extracted by TOOL"
# or "NAME" for a schematic.
proc trim_map::netlists {file} {
    set cells {}
    foreach {match name how} [regexp -all -inline -line {^\* (mongmrc_\w+)(?:, extracted by (.*\S))?\s*$} [slurp $file]] {
        lappend cells [expr {$how eq "" ? $name : "$name extracted by $how"}]
    }
    if {[llength $cells] == 0} {
        error "[file tail $file] names no cell"
    }
    return $cells
}

# One point: status ok with the pick, its corner, the table and the netlists,
# or status failed with the reason. A point with neither output nor run
# folder was never run, which is an error.
proc trim_map::read_point {runs name} {
    set output [file join $runs $name.txt]
    set base [file join $runs $name]
    if {![file exists $output] && ![file isdirectory $base]} {
        error "missing point $name: no run in $runs"
    }
    set folder [file join $base spec trim $name]
    if {[catch {
        set table [read_table [file join $folder trim_table.txt]]
        set pick [read_pick [file join $folder bench.log]]
        if {![dict exists $table $pick]} {
            error "the table lacks the picked tc1 [lindex $pick 0] tcc [lindex $pick 1]"
        }
        set figures [mongmrc::printed_values [slurp [file join $folder command.log]]]
        foreach key {f3db_mhz code_c1 code_cc} {
            if {![dict exists $figures $key]} {
                error "the bench printed no $key"
            }
        }
        if {[list [dict get $figures code_c1] [dict get $figures code_cc]] != $pick
            || abs([dict get $figures f3db_mhz] * 1e6 / [dict get $table $pick] - 1) > 1e-5} {
            error "the printed figures disagree with the table and the pick"
        }
        set cells [netlists [file join $folder cells.spice]]
    } message]} {
        return [dict create status failed reason $message]
    }
    return [dict create status ok tc1 [lindex $pick 0] tcc [lindex $pick 1] \
        f3db_hz [dict get $table $pick] table $table netlists $cells]
}

# THE MAP

# Each condition's rows: temperature, the point, and for a good point the
# 27 C part's corner read from its table at the codes picked at 27 C.
proc trim_map::build {corners points runs} {
    set map {}
    dict for {label members} [conditions $corners $points] {
        set rows {}
        foreach member $members {
            lassign $member name temp
            lappend rows [dict merge [read_point $runs $name] [dict create name $name temp $temp]]
        }
        if {[lsearch -exact [lmap member $members {expr {[lindex $member 1] == 27}}] 1] < 0} {
            error "condition $label has no point at 27 C"
        }
        set part ""
        foreach row $rows {
            if {[dict get $row temp] == 27 && [dict get $row status] eq "ok"} {
                set part [list [dict get $row tc1] [dict get $row tcc]]
            }
        }
        set finished {}
        foreach row $rows {
            if {$part ne "" && [dict get $row status] eq "ok"} {
                if {[dict exists $row table $part]} {
                    dict set row part_hz [dict get $row table $part]
                } else {
                    set row [dict create name [dict get $row name] temp [dict get $row temp] status failed \
                        reason "the table lacks the 27 C codes tc1 [lindex $part 0] tcc [lindex $part 1]"]
                }
            }
            lappend finished $row
        }
        dict set map $label [dict create part $part rows $finished]
    }
    return $map
}

proc trim_map::netlist_words {map} {
    set cells {}
    dict for {label condition} $map {
        foreach row [dict get $condition rows] {
            if {[dict get $row status] eq "ok"} {
                lappend cells {*}[dict get $row netlists]
            }
        }
    }
    set cells [lsort -unique $cells]
    if {[llength $cells] == 0} {
        return "no netlist, since every point failed"
    }
    set extracted [lsearch -all -inline $cells "* extracted by *"]
    set drawn [lsearch -all -inline -not $cells "* extracted by *"]
    set words {}
    if {[llength $extracted] > 0} {
        lappend words [join $extracted ", "]
    }
    if {[llength $drawn] == 1} {
        lappend words "$drawn from its schematic"
    } elseif {[llength $drawn] > 1} {
        lappend words "[join [lrange $drawn 0 end-1] {, }] and [lindex $drawn end] from their schematics"
    }
    return [join $words ", "]
}

proc trim_map::runs {map} {
    set count 0
    dict for {label condition} $map {
        incr count [llength [dict get $condition rows]]
    }
    return $count
}

proc trim_map::mhz {hz} {
    format %.3f [expr {$hz / 1e6}]
}

proc trim_map::markdown {map config} {
    variable low_mhz
    variable high_mhz
    set lines [list "# Trim map" "" \
        "Written by `make trim-map` (tcl/trim_map.tcl) from [runs $map] runs of the trim bench at the corners of $config, on [netlist_words $map]. Each run sweeps all 128 code pairs. A failed run is recorded as it failed. Edits by hand are lost at the next run." "" \
        "At each temperature the trim bench picks its own codes, and the trimmed corner is the corner at that pair. The part trimmed at 27 C keeps the codes picked at 27 C in its own condition, and its corner at every other temperature is read from that temperature's full table. The corner must stay within $low_mhz to $high_mhz MHz." "" \
        {![Trimmed corner and the part trimmed at 27 C against temperature](plots/trim_map.png)}]
    dict for {label condition} $map {
        set part [dict get $condition part]
        lappend lines "" "## $label" ""
        if {$part eq ""} {
            lappend lines "The run at 27 C failed, so this condition has no part trimmed at 27 C." ""
            set heading "27 C part (MHz)"
        } else {
            set heading "27 C part, tc1 [lindex $part 0] tcc [lindex $part 1] (MHz)"
        }
        lappend lines "| Temperature (C) | tc1 | tcc | Trimmed (MHz) | $heading |" "|---|---|---|---|---|"
        foreach row [dict get $condition rows] {
            set temp [format %g [dict get $row temp]]
            if {[dict get $row status] ne "ok"} {
                lappend lines "| $temp | failed: [string map {| /} [dict get $row reason]] | | | |"
                continue
            }
            set drift none
            if {[dict exists $row part_hz]} {
                set drift [mhz [dict get $row part_hz]]
            }
            lappend lines [format "| %s | %d | %d | %s | %s |" $temp [dict get $row tc1] [dict get $row tcc] \
                [mhz [dict get $row f3db_hz]] $drift]
        }
    }
    return "[join $lines \n]\n"
}

# PLOT

proc trim_map::plot_script {map png} {
    variable low_mhz
    variable high_mhz
    variable colors
    set lines [list \
        "set terminal pngcairo size 800,500 font 'sans,10' noenhanced" \
        "set output '$png'" "set grid" "set border lw 0.8"]
    set curves {}
    set index 0
    dict for {label condition} $map {
        set color [lindex $colors [expr {$index % [llength $colors]}]]
        set trimmed {}
        set part {}
        foreach row [dict get $condition rows] {
            if {[dict get $row status] ne "ok"} continue
            lappend trimmed "[dict get $row temp] [mhz [dict get $row f3db_hz]]"
            if {[dict exists $row part_hz]} {
                lappend part "[dict get $row temp] [mhz [dict get $row part_hz]]"
            }
        }
        foreach {kind points style title} [list trimmed $trimmed "lw 1.5 pt 7 ps 0.8" "$label, trimmed" \
                part $part "lw 1.5 dt 2 pt 6 ps 0.8" "$label, 27 C part"] {
            if {[llength $points] == 0} continue
            lappend lines "\$${kind}_$index << EOD" {*}$points EOD
            lappend curves [format {$%s_%d using 1:2 with linespoints %s lc rgb '%s' title '%s'} \
                $kind $index $style $color $title]
        }
        incr index
    }
    if {[llength $curves] == 0} {
        error "no point to draw"
    }
    lappend lines \
        "set xrange \[-25:90\]" "set yrange \[*<0.9:1.1<*\]" \
        "set xlabel 'Temperature (C)'" "set ylabel 'Corner frequency (MHz)'" \
        "set arrow 1 from graph 0, first $low_mhz to graph 1, first $low_mhz nohead lw 1.2 lc rgb '#555555'" \
        "set arrow 2 from graph 0, first $high_mhz to graph 1, first $high_mhz nohead lw 1.2 lc rgb '#555555'" \
        "set key outside right top Left reverse box" \
        "plot [join $curves {, }]"
    return [join $lines \n]
}

proc trim_map::main {arguments} {
    variable root
    set options [dict create -config "" -points "" -runs "" -out "" -plot "" \
        -work [file join $root build trim_map plot]]
    if {[llength $arguments] % 2} {
        error "usage: trim_map.tcl -config FILE -points NAMES -runs FOLDER -out FILE -plot FILE ?-work FOLDER?"
    }
    foreach {key value} $arguments {
        if {![dict exists $options $key]} {
            error "unknown option $key"
        }
        dict set options $key $value
    }
    dict for {key value} $options {
        if {$value eq ""} {
            error "no $key given"
        }
    }
    set config [dict get $options -config]
    set map [build [corners $config] [dict get $options -points] [dict get $options -runs]]

    # Everything is read before anything is written.
    set text [markdown $map $config]
    file mkdir [dict get $options -work]
    set png [file join [dict get $options -work] trim_map.png]
    mongmrc::gnuplot [plot_script $map $png] $png [dict get $options -plot]
    set channel [open [dict get $options -out] w]
    puts -nonewline $channel $text
    close $channel

    set failed 0
    dict for {label condition} $map {
        foreach row [dict get $condition rows] {
            if {[dict get $row status] ne "ok"} {
                puts stderr "trim_map: [dict get $row name] failed: [dict get $row reason]"
                incr failed
            }
        }
    }
    puts "trim_map: [dict get $options -out] and [dict get $options -plot], [llength [dict get $options -points]] points, $failed failed"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {trim_map::main $::argv} message]} {
        puts stderr "trim_map: $message"
        exit 1
    }
}
