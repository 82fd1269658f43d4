source [file join [file dirname [info script]] .. tcl trim.tcl]

mongmrc::main {
    set result [mongmrc::tester::trim_part]
    mongmrc::figure measurements [dict get $result measurements]
    mongmrc::figure f3db_mhz [expr {[dict get $result f3db_hz] / 1e6}]
    mongmrc::figure gain_700k_db [dict get $result gain_700k_db]
    mongmrc::figure code_c1 [dict get $result tc1]
    mongmrc::figure code_cc [dict get $result tcc]
}
