source [file join [file dirname [info script]] .. tcl model.tcl]

set pairs {{7 3} {0 0} {15 7}}

mongmrc::main {
    set dir [mongmrc::setting DIR]

    # BLOCKS
    mongmrc::simulate opamps [model::opamp_deck]
    mongmrc::simulate passives [model::passives_deck]
    set parameters [file join $dir mongmrc_parameters.txt]
    model::write_parameters $parameters [model::parameters $dir] \
        "mongmrc model parameters at [mongmrc::setting CORNER], from the block runs of this folder"

    # MODEL
    set program [model::compile $dir]
    set model {}
    foreach pair $pairs {
        lassign $pair tc1 tcc
        lappend model [dict merge [dict create tc1 $tc1 tcc $tcc] [model::run $program $parameters $tc1 $tcc]]
    }

    # TRANSISTORS
    set transistor [mongmrc::sweep_codes transistor $pairs]

    foreach row $model reference $transistor {
        mongmrc::note [format "tc1 %2d tcc %d: model %.4f MHz, transistors %.4f MHz, %+.2f%%" \
            [dict get $row tc1] [dict get $row tcc] [expr {[dict get $row f3db_hz] / 1e6}] \
            [expr {[dict get $reference f3db_hz] / 1e6}] \
            [expr {100.0 * ([dict get $row f3db_hz] / [dict get $reference f3db_hz] - 1.0)}]]
    }
    mongmrc::figure f3db_error_pct [model::worst_error $model $transistor]
    mongmrc::figure f3db_nominal_mhz [expr {[dict get [lindex $model 0] f3db_hz] / 1e6}]
}
