source [file join [file dirname [info script]] .. tcl mongmrc.tcl]

# pd rises at 20 us. The supply current is averaged 20 to 50 us later.
mongmrc::main {
    lassign [mongmrc::waves [file join [mongmrc::setting DIR] pd.txt] 1] times supply
    mongmrc::figure ipd_ua [expr {abs([mongmrc::mean $times $supply 40e-6 70e-6]) * 1e6}]
}
