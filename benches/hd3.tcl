source [file join [file dirname [info script]] .. tcl trim.tcl]

# 0.8 Vppd at 100 kHz. The window holds the last two periods of 50 us.
mongmrc::main {
    set picked [mongmrc::tester::trim_part]
    set sources {
        "vsigp sigp 0 dc {vdd / 2} sin({vdd / 2} 0.2 100k)"
        "vsign sign 0 dc {vdd / 2} sin({vdd / 2} -0.2 100k)"
        "vpdrv pdrv 0 0"
    }
    lassign [mongmrc::transient hd3 [dict get $picked tc1] [dict get $picked tcc] [join $sources \n] 5n 50u] \
        times output

    set first [mongmrc::tone $times $output 100e3 30e-6 50e-6]
    set third [mongmrc::tone $times $output 300e3 30e-6 50e-6]
    mongmrc::figure hd3_dbc [mongmrc::db [expr {$third / $first}]]
}
