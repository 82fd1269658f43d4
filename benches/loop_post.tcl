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
    set cm_error ""
    for {set code 0} {$code < 8} {incr code} {
        foreach section {1 2} {
            set dm [dict get [margin dm${section}_$code] margin_deg]
            mongmrc::note "tcc $code section $section: dm $dm deg"
            if {$worst_dm eq "" || $dm < $worst_dm} {set worst_dm $dm}
            if {[catch {dict get [margin cm${section}_$code] margin_deg} cm]} {
                mongmrc::note "tcc $code section $section: cm not measured, $cm"
                set cm_error "section $section at tcc $code: $cm"
                continue
            }
            mongmrc::note "tcc $code section $section: cm $cm deg"
            if {$worst_cm eq "" || $cm < $worst_cm} {set worst_cm $cm}
        }
    }
    foreach section {1 2} {
        mongmrc::figure wu${section}_mhz [expr {[dict get [margin dm${section}_3] unity_hz] / 1e6}]
    }
    mongmrc::figure pm_dm_deg $worst_dm

    # A common-mode loop that the margin measurement refuses leaves its
    # figure out, so that its row reads as not measured.
    if {$cm_error ne ""} {
        puts "pm_cm_deg not measured: $cm_error"
    } else {
        mongmrc::figure pm_cm_deg $worst_cm
    }
}
