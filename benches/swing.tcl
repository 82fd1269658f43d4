source [file join [file dirname [info script]] .. tcl mongmrc.tcl]

# Large signal high in the band: 0.8 Vppd at 700 kHz against 0.08 Vppd (peak
# to peak of the difference, a quarter of it on each side), both
# trimmed. Where stage 1 slews on its Miller capacitor, the large tone comes
# out smaller and turns triangular. The window holds the last 14 periods.
proc tone_run {name amplitude tc1 tcc} {
    set sources [list \
        "vsigp sigp 0 dc {vdd / 2} sin({vdd / 2} [expr {$amplitude / 4.0}] 700k)" \
        "vsign sign 0 dc {vdd / 2} sin({vdd / 2} [expr {-$amplitude / 4.0}] 700k)" \
        "vpdrv pdrv 0 0"]
    lassign [mongmrc::transient $name $tc1 $tcc [join $sources \n] 2n 30u] times output input
    set start [expr {30e-6 - 14 / 700e3}]
    set first [mongmrc::tone $times $output 700e3 $start 30e-6]
    set third [mongmrc::tone $times $output 2.1e6 $start 30e-6]
    set drive [mongmrc::tone $times $input 700e3 $start 30e-6]
    return [list [expr {$first / $drive}] [expr {$third / $first}]]
}

mongmrc::main {
    lassign [mongmrc::trim] picked
    set tc1 [dict get $picked tc1]
    set tcc [dict get $picked tcc]
    lassign [tone_run small 0.08 $tc1 $tcc] small_gain
    lassign [tone_run large 0.8 $tc1 $tcc] large_gain large_hd3
    mongmrc::figure compress_700k_db [mongmrc::db [expr {$small_gain / $large_gain}]]
    mongmrc::figure hd3_700k_dbc [mongmrc::db $large_hd3]
}
