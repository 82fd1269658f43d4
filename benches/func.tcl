source [file join [file dirname [info script]] .. tcl trim.tcl]

# Two 0.2 Vppd tones after power-down release at 1 us. The window starts at
# 11 us and holds 4 periods of 200 kHz and 80 of 4 MHz.
mongmrc::main {
    set picked [mongmrc::tester::trim_part]
    set sources {
        "vsigp sigp tonep dc 0 sin(0 0.05 200k)"
        "vsigp4 tonep 0 dc {vdd / 2} sin({vdd / 2} 0.05 4meg)"
        "vsign sign tonen dc 0 sin(0 -0.05 200k)"
        "vsign4 tonen 0 dc {vdd / 2} sin({vdd / 2} -0.05 4meg)"
        "vpdrv pdrv 0 pwl(0 {vdd} 1u {vdd} 1.01u 0)"
    }
    lassign [mongmrc::transient func [dict get $picked tc1] [dict get $picked tcc] [join $sources \n] 5n 31u] \
        times output input

    set gain [expr {[mongmrc::tone $times $output 200e3 11e-6 31e-6] / [mongmrc::tone $times $input 200e3 11e-6 31e-6]}]
    set reject [expr {[mongmrc::tone $times $input 4e6 11e-6 31e-6] / [mongmrc::tone $times $output 4e6 11e-6 31e-6]}]
    mongmrc::figure gain_db [mongmrc::db $gain]
    mongmrc::figure reject_db [mongmrc::db $reject]
}
