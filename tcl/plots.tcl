package require Tcl 8.6
package require json
source [file join [file dirname [info script]] mongmrc.tcl]

namespace eval plots {
    variable root $mongmrc::root
    variable corners {tt ss_cold ss_hot ff_cold ff_hot}
    variable colors {tt #000000 ss_cold #1f5fbf ss_hot #c0392b ff_cold #16a085 ff_hot #e67e22}
    variable benches {response trim noise noise wake wake}
}


# READ THE RUNS

proc plots::run_folder {base bench corner} {
    set folder [file join $base $bench $corner]
    if {![file isdirectory $folder]} {
        error "missing run folder $folder"
    }
    return $folder
}

# The first count columns of a wrdata file, with a rising first column.
proc plots::columns {file count} {
    set rows [mongmrc::read_columns $file $count]
    set previous ""
    foreach row $rows {
        if {$previous ne "" && [lindex $row 0] <= $previous} {
            error "the first column of $file does not rise at [lindex $row 0]"
        }
        set previous [lindex $row 0]
    }
    return $rows
}

proc plots::picked_codes {folder} {
    set file [file join $folder bench.log]
    set picks [regexp -all -inline -line {^picked tc1 (\S+) tcc (\S+)\s*$} [mongmrc::slurp $file]]
    if {[llength $picks] != 3} {
        error "$file does not name exactly one picked code pair"
    }
    lassign $picks -> tc1 tcc
    foreach name {tc1 tcc} value [list $tc1 $tcc] top {15 7} {
        if {![regexp {^[0-9]+$} $value] || $value > $top} {
            error "$file picks $name $value, which is no code"
        }
    }
    return [list [scan $tc1 %d] [scan $tcc %d]]
}

# Index of a code pair in the sweep, from the trim table, whose rows are in
# the order of the trim_N.txt files.
proc plots::sweep_index {folder tc1 tcc} {
    set file [file join $folder trim_table.txt]
    set index 0
    set found ""
    foreach line [split [string trim [mongmrc::slurp $file]] \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 7} {
            error "garbled line in $file: $line"
        }
        foreach field $fields {
            if {![string is double -strict $field]} {
                error "garbled line in $file: $line"
            }
        }
        if {[lindex $fields 0] == $tc1 && [lindex $fields 1] == $tcc} {
            if {$found ne ""} {
                error "$file lists tc1 $tc1 tcc $tcc twice"
            }
            set found $index
        }
        incr index
    }
    if {$found eq ""} {
        error "$file lacks tc1 $tc1 tcc $tcc"
    }
    return $found
}

proc plots::opamp_source {folder} {
    set text [mongmrc::slurp [file join $folder cells.spice]]
    if {![regexp -line {^\.subckt mongmrc_ota\s} $text]} {
        error "[file join $folder cells.spice] holds no mongmrc_ota"
    }
    if {[regexp -line {^\* mongmrc_ota, (extracted by .*\S)\s*$} $text -> how]} {
        return "mongmrc_ota $how"
    }
    return "mongmrc_ota from its schematic"
}

# Each reader returns a dict with the folder, the op-amp netlist and the rows
# to draw.
proc plots::read_response {base corner} {
    set folder [run_folder $base trim $corner]
    lassign [picked_codes $folder] tc1 tcc
    set index [sweep_index $folder $tc1 $tcc]
    set rows [columns [file join $folder trim_$index.txt] 2]
    if {[lindex $rows 0 0] > 1e4 || [lindex $rows end 0] < 1e7} {
        error "trim_$index.txt in $folder does not span 10 kHz to 10 MHz"
    }
    return [dict create folder $folder opamp [opamp_source $folder] \
        tc1 $tc1 tcc $tcc index $index rows $rows]
}

proc plots::read_noise {base corner} {
    set folder [run_folder $base noise $corner]
    set rows {}
    foreach row [columns [file join $folder noise_spectrum.txt] 2] {
        lassign $row f density
        if {$density <= 0} {
            error "noise_spectrum.txt in $folder holds a density of $density"
        }
        lappend rows [list $f [expr {$density * 1e9}]]
    }
    return [dict create folder $folder opamp [opamp_source $folder] rows $rows]
}

proc plots::read_wake {base corner} {
    set folder [run_folder $base wake $corner]
    set file [file join $folder wake.txt]
    set rows {}
    foreach row [columns $file 4] {
        lassign $row t common clamp power_down
        lappend rows [list [expr {$t * 1e6}] $common $clamp $power_down]
    }
    set times [lmap row $rows {lindex $row 0}]
    set power_down [lmap row $rows {lindex $row 3}]
    set high [lindex $power_down 0]
    if {$high < 0.5} {
        error "$file starts with power_down low"
    }
    if {[catch {mongmrc::falls $times $power_down 0 [expr {$high / 2.0}]} release]} {
        error "power_down never falls in $file"
    }
    return [dict create folder $folder opamp [opamp_source $folder] rows $rows release_us $release]
}

# Which run the base folder belongs to: a whole signoff run leaves its
# report.json one level up, single runs gathered by hand have none.
proc plots::describe_run {base} {
    set report_file [file join [file dirname [file normalize $base]] report.json]
    if {![file exists $report_file]} {
        return "single bench runs, with no report.json beside them"
    }
    set report [json::json2dict [mongmrc::slurp $report_file]]
    foreach key {name verdict not_run} {
        if {![dict exists $report $key]} {
            error "$report_file has no $key"
        }
    }
    if {[llength [dict get $report not_run]] > 0} {
        error "the run in $report_file left checks out ([dict get $report not_run]); run the whole signoff"
    }
    set date [clock format [file mtime $report_file] -format "%Y-%m-%d %H:%M UTC" -gmt 1]
    return "the signoff run of [dict get $report name] reported on $date (verdict [dict get $report verdict])"
}

# DRAW

proc plots::datablock {name rows} {
    set lines [list "\$$name << EOD"]
    foreach row $rows {
        lappend lines [join $row " "]
    }
    lappend lines EOD
    return [join $lines \n]
}

proc plots::head {png} {
    return [join [list \
        "set terminal pngcairo size 800,500 font 'sans,10' noenhanced" \
        "set output '$png'" \
        "set grid" \
        "set border lw 0.8"] \n]
}

proc plots::response_script {data png} {
    variable colors
    set lines [list [head $png]]
    set curves {}
    dict for {corner reading} $data {
        lappend lines [datablock $corner [dict get $reading rows]]
        lappend curves [format {$%s using 1:2 with lines lw 1.5 lc rgb '%s' title '%s  tc1 %d, tcc %d'} \
            $corner [dict get $colors $corner] $corner [dict get $reading tc1] [dict get $reading tcc]]
    }
    lappend lines \
        "set logscale x" "set xrange \[1e4:1e7\]" "set yrange \[-80:5\]" \
        "set format x '%.0s%c'" "set xlabel 'Frequency (Hz)'" "set ylabel 'Differential gain (dB)'" \
        "set key bottom left Left reverse box opaque" \
        "set label 1 '1.00 MHz, -3 dB' at 1e6,-3 offset 1,1.2 point pt 6 ps 1.8 lc rgb '#555555'" \
        "set arrow 1 from 1e6,-80 to 1e6,5 nohead dt 2 lc rgb '#888888'" \
        "plot [join $curves {, }]"
    return [join $lines \n]
}

proc plots::noise_script {data png} {
    variable colors
    set lines [list [head $png]]
    set curves {}
    dict for {corner reading} $data {
        lappend lines [datablock $corner [dict get $reading rows]]
        lappend curves [format {$%s using 1:2 with lines lw 1.5 lc rgb '%s' title '%s'} \
            $corner [dict get $colors $corner] $corner]
    }
    lappend lines \
        "set logscale xy" "set xrange \[1e3:1e6\]" "set format x '%.0s%c'" \
        "set xlabel 'Frequency (Hz)'" "set ylabel 'Input-referred noise (nV/rtHz)'" \
        "set key top left Left reverse box opaque" \
        "plot [join $curves {, }]"
    return [join $lines \n]
}

proc plots::wake_script {data png} {
    variable colors
    set lines [list [head $png]]
    set common {}
    set clamp {}
    dict for {corner reading} $data {
        lappend lines [datablock $corner [dict get $reading rows]]
        set color [dict get $colors $corner]
        lappend common [format {$%s using 1:2 with lines lw 1.5 lc rgb '%s' title '%s'} $corner $color $corner]
        lappend clamp [format {$%s using 1:3 with lines lw 1.5 lc rgb '%s' notitle} $corner $color]
    }
    set release [dict get [lindex [dict values $data] 0] release_us]
    lappend lines \
        "set multiplot layout 2,1" "set xrange \[0:10\]" \
        "set arrow 1 from first $release, graph 0 to first $release, graph 1 nohead dt 2 lc rgb '#888888'" \
        "set label 1 'power-down released' at first $release, graph 0.07 offset 0.6,0" \
        "set format x ''" "set ylabel 'Output common mode (V)'" \
        "set key top right Left reverse box opaque" \
        "set tmargin 1" "set bmargin 0.5" \
        "plot [join $common {, }]" \
        "unset label 1" "unset key" "set format x '%g'" "set xlabel 'Time (us)'" "set ylabel 'Clamp (V)'" \
        "set tmargin 0.5" "set bmargin 3.5" \
        "plot [join $clamp {, }]" \
        "unset multiplot"
    return [join $lines \n]
}

proc plots::draw {name script work out} {
    mongmrc::gnuplot $script [file join $work $name.png] [file join $out $name.png]
}

proc plots::relative {path} {
    variable root
    set path [file normalize $path]
    if {[string first $root/ $path] == 0} {
        return [string range $path [string length $root/] end]
    }
    return $path
}

proc plots::main {arguments} {
    variable root
    variable corners
    variable benches
    set options [dict create \
        -run [file join $root build signoff mongmrc spec] \
        -out [file join $root doc plots] \
        -work [file join $root build plots]]
    if {[llength $arguments] % 2} {
        error "usage: plots.tcl ?-run FOLDER? ?-out FOLDER? ?-work FOLDER?"
    }
    foreach {key value} $arguments {
        if {![dict exists $options $key]} {
            error "unknown option $key"
        }
        dict set options $key $value
    }
    set base [dict get $options -run]
    if {![file isdirectory $base]} {
        error "missing run folder $base; run the whole signoff first (make test) or give PLOT_RUN"
    }
    puts "plots: reading [relative $base], [describe_run $base]"

    # Every corner of every bench is read before anything is drawn.
    set readings {}
    foreach name [dict keys $benches] {
        set data {}
        foreach corner $corners {
            dict set data $corner [read_$name $base $corner]
        }
        dict set readings $name $data
    }

    file mkdir [dict get $options -work]
    dict for {name data} $readings {
        set png [draw $name [${name}_script $data [file join [dict get $options -work] $name.png]] \
            [dict get $options -work] [dict get $options -out]]
        set sources [lsort -unique [lmap reading [dict values $data] {dict get $reading opamp}]]
        set codes ""
        if {$name eq "response"} {
            set codes ", codes [join [lmap {corner reading} $data {format "%s %d/%d" $corner [dict get $reading tc1] [dict get $reading tcc]}] {, }] (tc1/tcc)"
        }
        puts [format "plots: %s, %d bytes, from %s at %s, %s%s" [relative $png] [file size $png] \
            [dict get $benches $name] [join $corners " "] [join $sources " and "] $codes]
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {plots::main $::argv} message]} {
        puts stderr "plots: $message"
        exit 1
    }
}
