source [file join [file dirname [info script]] .. tcl mongmrc.tcl]

# Release is where pd falls through half the supply, which pd starts at, and
# clamp release where the clamp line does. The final common mode is the mean
# of the last 2 us of 30 us. Each figure is the worse of the two runs.
proc wake_run {file shift} {
    lassign [mongmrc::waves $file 4] times common clamp power_down input
    set half [expr {[lindex $power_down 0] / 2.0}]
    set stop [lindex $times end]

    # The deck changes the input common mode between its runs, so the level
    # of each run is checked before anything is read from it.
    set level [mongmrc::mean $times $input [expr {$stop - 2e-6}] $stop]
    set expected [expr {[mongmrc::setting VDD] / 2.0 + $shift}]
    if {abs($level - $expected) > 0.01} {
        error "input common mode of [format %.3f $level] V in $file, not [format %.3f $expected] V"
    }

    set release [mongmrc::falls $times $power_down 0 $half]
    set unclamp [mongmrc::falls $times $clamp $release $half]
    set final [mongmrc::mean $times $common [expr {$stop - 2e-6}] $stop]
    set fit [mongmrc::release_tau $times $common $final $unclamp]
    set reading [dict create \
        t_wake_us [expr {[mongmrc::settling $times $common $release 0.01 2e-6] * 1e6}] \
        clamp_us [expr {($unclamp - $release) * 1e6}] \
        cm_release_mv [expr {abs([mongmrc::value_at $times $common $unclamp] - $final) * 1e3}] \
        tau_us [expr {[dict get $fit tau_s] * 1e6}]]

    set line [format "input common mode %+.1f V: final %.4f V" $shift $final]
    dict for {name value} $reading {
        append line [format ", %s %.4g" $name $value]
    }
    if {[dict get $fit points] == 0} {
        append line ", never 3 mV from final after clamp release, so tau is given as 0"
    } else {
        append line [format ", tau fitted over %.3f to %.3f us (%d samples)" \
            [expr {[dict get $fit from_s] * 1e6}] [expr {[dict get $fit to_s] * 1e6}] [dict get $fit points]]
    }
    mongmrc::note $line
    return $reading
}

mongmrc::main {
    set dir [mongmrc::setting DIR]
    set high [wake_run [file join $dir wake.txt] 0.1]
    set low [wake_run [file join $dir wake_low.txt] -0.1]
    foreach name {t_wake_us clamp_us cm_release_mv tau_us} {
        mongmrc::figure $name [expr {max([dict get $high $name], [dict get $low $name])}]
    }
}
