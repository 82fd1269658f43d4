source [file join [file dirname [info script]] .. tcl mongmrc.tcl]

mongmrc::main {
    lassign [mongmrc::trim] picked nominal table
    set reach [mongmrc::reach $table]
    set step [mongmrc::miller_step $table]
    foreach code [dict get $step codes] {
        lassign $code tcc tc1 f3db_hz
        mongmrc::note [format "best shape at tcc %d: tc1 %d, %.4f MHz" $tcc $tc1 [expr {$f3db_hz / 1e6}]]
    }
    mongmrc::note [format "largest Miller step %.2f%%, between tcc %d and %d" \
        [dict get $step step_pct] [dict get $step tcc] [expr {[dict get $step tcc] + 1}]]

    mongmrc::figure f3db_mhz [expr {[dict get $picked f3db_hz] / 1e6}]
    mongmrc::figure peaking_db [dict get $picked peaking_db]
    mongmrc::figure atten_4mhz_db [dict get $picked atten_4mhz_db]
    mongmrc::figure gain_700k_db [dict get $picked gain_700k_db]
    mongmrc::figure code_c1 [dict get $picked tc1]
    mongmrc::figure code_cc [dict get $picked tcc]
    mongmrc::figure f3db_untrimmed_mhz [expr {[dict get $nominal f3db_hz] / 1e6}]
    mongmrc::figure f3db_lowest_mhz [expr {[dict get $reach lowest_hz] / 1e6}]
    mongmrc::figure f3db_highest_mhz [expr {[dict get $reach highest_hz] / 1e6}]
    mongmrc::figure step_max_pct [dict get $step step_pct]
}
