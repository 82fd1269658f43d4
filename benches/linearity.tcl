source [file join [file dirname [info script]] .. tcl trim.tcl]

# Compression of a 0.8 Vppd tone against 0.08 Vppd across the band, and of
# smaller tones at 700 kHz, trimmed.
mongmrc::main {
    set picked [mongmrc::tester::trim_part]
    set tc1 [dict get $picked tc1]
    set tcc [dict get $picked tcc]
    foreach freq {200e3 300e3 400e3 500e3 600e3 700e3 800e3} {
        set label [expr {round($freq / 1e3)}]k
        set small($label) [dict get [mongmrc::tone_run small_$label 0.08 $freq $tc1 $tcc] gain]
        set large [mongmrc::tone_run large_$label 0.8 $freq $tc1 $tcc]
        mongmrc::figure compress_${label}_db [mongmrc::db [expr {$small($label) / [dict get $large gain]}]]
        mongmrc::figure hd3_${label}_dbc [mongmrc::db [dict get $large hd3]]
    }
    foreach vppd {0.4 0.5 0.6} {
        set label [string map {. v} $vppd]
        set large [dict get [mongmrc::tone_run large_$label $vppd 700e3 $tc1 $tcc] gain]
        mongmrc::figure compress_700k_${label}_db [mongmrc::db [expr {$small(700k) / $large}]]
    }
}
