source [file join [file dirname [info script]] .. tcl trim.tcl]

# Stage 1 slews on its Miller capacitor high in the band, so a large tone
# comes out smaller than a small one and turns triangular.
mongmrc::main {
    set picked [mongmrc::tester::trim_part]
    set tc1 [dict get $picked tc1]
    set tcc [dict get $picked tcc]
    set small [mongmrc::tone_run small 0.08 700e3 $tc1 $tcc]
    set large [mongmrc::tone_run large 0.8 700e3 $tc1 $tcc]
    mongmrc::figure compress_700k_db [mongmrc::db [expr {[dict get $small gain] / [dict get $large gain]}]]
    mongmrc::figure hd3_700k_dbc [mongmrc::db [dict get $large hd3]]
}
