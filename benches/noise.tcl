source [file join [file dirname [info script]] .. tcl trim.tcl]

# Op-amp input noise: the cell alone in its section's loop, with noiseless
# resistors and capacitors from the testbench and a source in series with one
# input, so that the input-referred spectrum is the op-amp's own.
proc opamp_noise {name c1 cc load} {
    set lines [list "* mongmrc op-amp noise, $name" \
        ".include [mongmrc::setting HEADER]" ".include [mongmrc::setting NETLIST]" \
        "vsup vdd 0 {vdd}" "vcm vcm 0 {vdd / 2}" \
        "biib1 vdd ib1 i = 10u * (temper + 273.15) / 300.15" \
        "biib2 vdd ib2 i = [dict get {section1 16u section2 15u} $name] * (temper + 273.15) / 300.15" \
        "vpd pd 0 0" "vclamp clamp 0 0" \
        "vn xpn xp dc 0 ac 1" \
        "xota vdd 0 xpn xn outp outn mp mn vcm ib1 ib2 pd clamp outp outn mongmrc_ota" \
        "r1p vcm xn 8k noisy=0" "r1n vcm xp 8k noisy=0" \
        "r2p outp xn 8k noisy=0" "r2n outn xp 8k noisy=0" \
        "c1 xp xn $c1" "ccp mp outp $cc" "ccn mn outn $cc" \
        "rlp outp vcm $load noisy=0" "rln outn vcm $load noisy=0" \
        "clp outp 0 2p" "cln outn 0 2p" \
        ".control" "set wr_singlescale" \
        "noise v(outp, outn) vn dec 10 10k 1meg" "setplot noise1" \
        "wrdata en_$name.txt inoise_spectrum" ".endc"]
    mongmrc::simulate en_$name [join $lines \n]
    set freqs {}
    set levels {}
    foreach row [mongmrc::read_columns [file join [mongmrc::setting DIR] en_$name.txt]] {
        lappend freqs [lindex $row 0]
        lappend levels [lindex $row 1]
    }
    return [mongmrc::gain_at $freqs $levels 1e5]
}

mongmrc::main {
    set picked [mongmrc::tester::trim_part]
    set text [join [list [mongmrc::deck_head "mongmrc noise"] \
        ".param tc1 = [dict get $picked tc1] tcc = [dict get $picked tcc]" \
        "vsig sigp sign dc 0 ac 1" "vsign sign 0 dc {vdd / 2}" "vpdrv pdrv 0 0" \
        ".control" "noise v(outp, outn) vsig dec 20 1k 1meg 1" \
        "setplot noise1" "wrdata noise_spectrum.txt inoise_spectrum" \
        "setplot noise2" "print all > summary.txt" ".endc"] \n]
    mongmrc::simulate noise $text
    set channel [open [file join [mongmrc::setting DIR] summary.txt]]
    set summary [read $channel]
    close $channel
    set values [mongmrc::printed_values $summary]
    if {![dict exists $values inoise_total]} {
        error "the noise summary has no inoise_total"
    }
    mongmrc::figure irn_uvrms [expr {[dict get $values inoise_total] * 1e6}]

    # LARGEST CONTRIBUTIONS
    foreach pair [lrange [mongmrc::noise_shares $summary inoise_total] 0 5] {
        lassign $pair device share
        set line [format "noise share %.1f%% %s" [expr {$share * 100}] $device]
        puts stderr $line
        mongmrc::note $line
    }

    # C1 and Cc of each section at the nominal codes
    set en1 [opamp_noise section1 25.5p 36.0p 8k]
    set en2 [opamp_noise section2 10.4p 91.9p 25k]
    mongmrc::figure en_nv [expr {max($en1, $en2) * 1e9}]
    mongmrc::figure en1_nv [expr {$en1 * 1e9}]
    mongmrc::figure en2_nv [expr {$en2 * 1e9}]
}
