source [file join [file dirname [info script]] .. tcl mongmrc.tcl]

proc data {name} {
    return [mongmrc::read_columns [file join [mongmrc::setting DIR] $name.txt] 3]
}

proc margin {rows} {
    set freqs {}
    set reals {}
    set imags {}
    foreach row $rows {
        lassign $row f re im
        lappend freqs $f
        lappend reals $re
        lappend imags $im
    }
    return [mongmrc::phase_margin $freqs $reals $imags]
}

mongmrc::main {
    # OP-AMP GAIN
    set worst_dm ""
    for {set code 0} {$code < 8} {incr code} {
        foreach section {1 2} {
            set dm [dict get [margin [data dm${section}_$code]] margin_deg]
            mongmrc::note "tcc $code section $section: dm $dm deg"
            if {$worst_dm eq "" || $dm < $worst_dm} {set worst_dm $dm}
        }
    }
    foreach section {1 2} {
        mongmrc::figure wu${section}_mhz [expr {[dict get [margin [data dm${section}_3]] unity_hz] / 1e6}]
    }
    mongmrc::figure pm_dm_deg $worst_dm

    # COMMON-MODE LOOP
    set worst_cm ""
    foreach code {0 7} {
        foreach section {1 2} {
            set loop [mongmrc::double_injection [data tv${section}_$code] [data ti${section}_$code]]
            set reading [mongmrc::loop_margin $loop]
            mongmrc::note [format "tcc %d section %d: cm loop %.4g at %g Hz, margin %.2f deg at %.4g Hz" \
                $code $section [lindex $loop 0 1] [lindex $loop 0 0] \
                [dict get $reading margin_deg] [dict get $reading unity_hz]]
            set cm [dict get $reading margin_deg]
            if {$worst_cm eq "" || $cm < $worst_cm} {set worst_cm $cm}
        }
    }
    mongmrc::figure pm_cm_deg $worst_cm

    # The inner loop is positive feedback, so its own gain is the negative of
    # the loop gain that the double injection reads.
    set worst_inner ""
    foreach section {1 2} {
        set inner [expr {-[lindex [mongmrc::double_injection [data tv${section}_inner] [data ti${section}_inner]] 0 1]}]
        mongmrc::note "section $section: inner loop gain $inner"
        if {$worst_inner eq "" || $inner > $worst_inner} {set worst_inner $inner}
    }
    mongmrc::figure cm_inner $worst_inner
}
