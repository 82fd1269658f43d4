source [file join [file dirname [info script]] .. tcl mongmrc.tcl]

mongmrc::main {
    lassign [mongmrc::waves [file join [mongmrc::setting DIR] power.txt] 1] times power
    mongmrc::figure power_mw [expr {[mongmrc::mean $times $power 10e-6 20e-6] * 1e3}]
}
