source [file join [file dirname [info script]] .. tcl trim.tcl]

# Samples of a waveform between t0 and t1.
proc window {times values t0 t1} {
    set ts {}
    set vs {}
    foreach t $times v $values {
        if {$t >= $t0 && $t <= $t1} {
            lappend ts $t
            lappend vs $v
        }
    }
    return [list $ts $vs]
}

# Release at 1 us, then six steps 15 us apart: the input common mode up by
# 0.1 V and back, down by 0.1 V and back, then vcm up by 50 mV and back. The
# vcm step is the Norton form of a 50 mV step behind the fixture's 1 kohm
# (50 uA into vcm).
set steps {10e-6 input 25e-6 input 40e-6 input 55e-6 input 70e-6 vcm 85e-6 vcm}
set stop 100e-6
set final_window 2e-6

mongmrc::main {
    set picked [mongmrc::tester::trim_part]
    set tc1 [dict get $picked tc1]
    set tcc [dict get $picked tcc]
    set input "pwl(0 {vdd / 2} 10u {vdd / 2} 10.02u {vdd / 2 + 0.1} 25u {vdd / 2 + 0.1} 25.02u {vdd / 2}\
        40u {vdd / 2} 40.02u {vdd / 2 - 0.1} 55u {vdd / 2 - 0.1} 55.02u {vdd / 2})"
    set sources [list \
        "vsigp sigp 0 $input" \
        "vsign sign 0 $input" \
        "vpdrv pdrv 0 pwl(0 {vdd} 1u {vdd} 1.01u 0)" \
        "icmstep 0 vcm pwl(0 0 70u 0 70.02u 50u 85u 50u 85.02u 0)"]
    set text [join [list [mongmrc::deck_head "mongmrc common-mode steps"] \
        ".param tc1 = $tc1 tcc = $tcc" {*}$sources \
        ".save v(outp) v(outn) v(xdut.midp) v(xdut.midn)" \
        ".control" "set wr_singlescale" \
        "tran 5n 100u 0 5n" \
        "linearize v(outp) v(outn) v(xdut.midp) v(xdut.midn)" \
        "let common1 = (v(xdut.midp) + v(xdut.midn)) / 2" \
        "let common2 = (v(outp) + v(outn)) / 2" \
        "wrdata cmstep.txt common1 common2" ".endc"] \n]
    mongmrc::simulate cmstep $text
    lassign [mongmrc::waves [file join [mongmrc::setting DIR] cmstep.txt] 2] times common1 common2

    # SETTLING AND EXCURSION PER STEP
    # After an input step the excursion is the largest distance from the
    # level before it, and after a vcm step how far the common mode leaves the
    # span between its levels before and after.
    set worst_time 0.0
    set worst_excursion 0.0
    foreach section {1 2} values [list $common1 $common2] {
        set starts [dict keys $steps]
        set before [mongmrc::mean $times $values [expr {[lindex $starts 0] - $final_window}] [lindex $starts 0]]
        foreach start $starts end [concat [lrange $starts 1 end] $stop] {
            lassign [window $times $values $start $end] ts vs
            set settle [mongmrc::settling $ts $vs $start 0.01 $final_window]
            set after [mongmrc::mean $ts $vs [expr {$end - $final_window}] $end]
            if {[dict get $steps $start] eq "input"} {
                set low $before
                set high $before
            } else {
                set low [expr {min($before, $after)}]
                set high [expr {max($before, $after)}]
            }
            set excursion 0.0
            foreach v $vs {
                set excursion [expr {max($excursion, $low - $v, $v - $high)}]
            }
            mongmrc::note [format "section %d %s step at %.0f us: %.3f to %.3f V, settled in %.3f us, excursion %.2f mV" \
                $section [dict get $steps $start] [expr {$start * 1e6}] $before $after [expr {$settle * 1e6}] [expr {$excursion * 1e3}]]
            set worst_time [expr {max($worst_time, $settle)}]
            set worst_excursion [expr {max($worst_excursion, $excursion)}]
            set before $after
        }
    }
    mongmrc::figure t_cm_us [expr {$worst_time * 1e6}]
    mongmrc::figure cm_excursion_mv [expr {$worst_excursion * 1e3}]
}
