source [file join [file dirname [info script]] .. tcl mongmrc.tcl]

# Release is where pd falls through half the supply, which pd starts at. The
# final common mode is the mean of the last 2 us of 30 us.
mongmrc::main {
    lassign [mongmrc::waves [file join [mongmrc::setting DIR] wake.txt] 3] times common clamp power_down
    set half [expr {[lindex $power_down 0] / 2.0}]
    set release [mongmrc::falls $times $power_down 0 $half]
    mongmrc::figure t_wake_us [expr {[mongmrc::settling $times $common $release 0.01 2e-6] * 1e6}]
    mongmrc::figure clamp_us [expr {([mongmrc::falls $times $clamp $release $half] - $release) * 1e6}]
}
