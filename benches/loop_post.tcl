source [file join [file dirname [info script]] .. tcl mongmrc.tcl]

proc margin {name} {
    set freqs {}
    set reals {}
    set imags {}
    foreach row [mongmrc::read_columns [file join [mongmrc::setting DIR] $name.txt] 3] {
        lassign $row f re im
        lappend freqs $f
        lappend reals $re
        lappend imags $im
    }
    return [mongmrc::phase_margin $freqs $reals $imags]
}

mongmrc::main {
    set worst_dm ""
    set worst_cm ""
    for {set code 0} {$code < 8} {incr code} {
        foreach section {1 2} {
            set dm [dict get [margin dm${section}_$code] margin_deg]
            set cm [dict get [margin cm${section}_$code] margin_deg]
            mongmrc::note "tcc $code section $section: dm $dm deg, cm $cm deg"
            if {$worst_dm eq "" || $dm < $worst_dm} {set worst_dm $dm}
            if {$worst_cm eq "" || $cm < $worst_cm} {set worst_cm $cm}
        }
    }
    foreach section {1 2} {
        mongmrc::figure wu${section}_mhz [expr {[dict get [margin dm${section}_3] unity_hz] / 1e6}]
    }
    mongmrc::figure pm_dm_deg $worst_dm
    mongmrc::figure pm_cm_deg $worst_cm
}
