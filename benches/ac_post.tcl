source [file join [file dirname [info script]] .. tcl mongmrc.tcl]

mongmrc::main {
    set freqs {}
    set gains {}
    foreach row [mongmrc::read_columns [file join [mongmrc::setting DIR] ac_response.txt]] {
        lappend freqs [lindex $row 0]
        lappend gains [lindex $row 1]
    }
    set response [mongmrc::response $freqs $gains]
    mongmrc::figure f3db_mhz [expr {[dict get $response f3db_hz] / 1e6}]
}
