source [file join [file dirname [info script]] .. tcl trim.tcl]

# One AC run of the whole filter for each code pair the procedure asks for
proc measure_part {tc1 tcc} {
    global runs
    incr runs
    set row [lindex [mongmrc::sweep_codes trimproc_$runs [list [list $tc1 $tcc]]] 0]
    mongmrc::note [format "measured tc1 %d tcc %d: %.4f MHz, %.3f dB at 700 kHz" \
        $tc1 $tcc [expr {[dict get $row f3db_hz] / 1e6}] [dict get $row gain_700k_db]]
    return $row
}

mongmrc::main {
    set runs 0
    set result [mongmrc::tester::trim measure_part]
    mongmrc::note "kept tc1 [dict get $result tc1] tcc [dict get $result tcc]"

    mongmrc::figure measurements [dict get $result measurements]
    mongmrc::figure f3db_mhz [expr {[dict get $result f3db_hz] / 1e6}]
    mongmrc::figure gain_700k_db [dict get $result gain_700k_db]
    mongmrc::figure code_c1 [dict get $result tc1]
    mongmrc::figure code_cc [dict get $result tcc]
}
