package require Tcl 8.6
source [file join [file dirname [info script]] mongmrc.tcl]

namespace eval model {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable c1_sizes {cf cu w0 w1 w2 w3 nf0 nf1 nf2 nf3}
    variable cc_sizes {cf u1 u2 u3 u4 u5 u6 u7 w1 w2 w3 w4 w5 w6 w7 nf1 nf2 nf3 nf4 nf5 nf6 nf7}
    variable read_hz 1.0e6
    variable gm1_hz 1.0e5
    variable figures {g0_db f3db_hz peaking_db atten_4mhz_db gain_700k_db}
}

# OP-AMP DECK

# Size parameters of a bank instance, taken from the section's set in the
# biquad source (c11_cf and so on), so the block runs see the sections' banks.
proc model::sizes {prefix names} {
    return [join [lmap name $names {format "%s={%s_%s}" $name $prefix $name}]]
}

proc model::sources {} {
    variable root
    return [list ".include [mongmrc::setting HEADER]" ".include [mongmrc::setting NETLIST]" \
        ".include [file join $root spice mongmrc_biquad.spice]"]
}

# One op-amp in its section's network, with the C1 bank at the nominal code
# and the section's load. The input drive, an output current injection and a
# short across the stage-1 outputs are switched on in turn by the control
# lines, so every run shares one operating point.
proc model::section {section} {
    variable c1_sizes
    variable cc_sizes
    set s $section
    set lines [list \
        "xota$s vdd 0 xpin$s xnin$s op$s on$s mp$s mn$s vcm ib1_$s ib2_$s pd clamp eop$s eon$s mongmrc_ota" \
        "vxp$s xp$s xpin$s 0" \
        "vxn$s xn$s xnin$s 0" \
        "vsp$s sp$s 0 dc {vdd / 2} ac 0.5" \
        "vsn$s sn$s 0 dc {vdd / 2} ac 0.5 180" \
        "rsp$s sp$s ip$s 50" \
        "rsn$s sn$s in$s 50" \
        "xr1p$s ip$s xn$s 0 sky130_fd_pr__res_high_po w=2.85 l=69" \
        "xr1n$s in$s xp$s 0 sky130_fd_pr__res_high_po w=2.85 l=69" \
        "xr2p$s eop$s xn$s 0 sky130_fd_pr__res_high_po w=2.85 l=69" \
        "xr2n$s eon$s xp$s 0 sky130_fd_pr__res_high_po w=2.85 l=69" \
        "xc1$s xp$s xn$s vdd 0 tc1_3 tc1_2 tc1_1 tc1_0 mongmrc_c1bank [sizes c1$s $c1_sizes]" \
        "vbp$s mp$s bp$s 0" \
        "vbn$s mn$s bn$s 0" \
        "xccp$s bp$s op$s vdd 0 th1 th2 th3 th4 th5 th6 th7 mongmrc_ccbank [sizes cc$s $cc_sizes]" \
        "xccn$s bn$s on$s vdd 0 th1 th2 th3 th4 th5 th6 th7 mongmrc_ccbank [sizes cc$s $cc_sizes]" \
        "rsh$s mp$s mn$s 1e12" \
        "vop$s op$s eop$s 0" \
        "von$s on$s eon$s 0" \
        "iinj$s eop$s eon$s dc 0 ac 0"]
    if {$section == 1} {
        lappend lines \
            "xrlp$s eop$s mid 0 sky130_fd_pr__res_high_po w=2.85 l=69" \
            "xrln$s eon$s mid 0 sky130_fd_pr__res_high_po w=2.85 l=69"
    } else {
        lappend lines "rlp$s eop$s mid 25k" "rln$s eon$s mid 25k" "clp$s eop$s 0 2p" "cln$s eon$s 0 2p"
    }
    return $lines
}

proc model::drive {input inject short} {
    set lines {}
    foreach section {1 2} {
        lappend lines \
            "alter @vsp$section\[acmag\] = $input" \
            "alter @vsn$section\[acmag\] = $input" \
            "alter @iinj$section\[acmag\] = $inject" \
            "alter rsh$section = $short"
    }
    return $lines
}

proc model::code_levels {source bits code} {
    set lines {}
    foreach bit $bits {
        lappend lines "alter $source$bit dc = [expr {(($code >> $bit) & 1) * [mongmrc::setting VDD]}]"
    }
    return $lines
}

# Both op-amps run from the bias block, as in the filter. Per Miller code the
# open-circuit gain av and output impedance zo come from vo = av*vx + zo*io
# with two excitations, as in the ota bench, and the Miller bank and op-amp
# input admittances from the driven run. ngspice reparses the whole circuit
# on reset and its parse time grows with the square of the circuit, so the
# codes are set by alter on one copy rather than by parameters or copies.
proc model::opamp_deck {} {
    set lines [list "* mongmrc model blocks: op-amps in their sections, Miller banks per code" \
        {*}[sources] \
        ".option noopiter gminsteps=0" \
        "vdd vdd 0 {vdd}" \
        "vlow low 0 0" \
        "vhigh high 0 {vdd}" \
        "vmid mid 0 {vdd / 2}" \
        "vref ref 0 {vdd / 2}" \
        "rvcm ref vcm 1k" \
        "biref vdd ibias i = 10u * (temper + 273.15) / 300.15" \
        "rref vdd ibias 10meg" \
        "rpd low pd 1k" \
        "xbias vdd 0 ibias pd ib1_1 ib2_1 ib1_2 ib2_2 clamp mongmrc_bias" \
        "xdec vdd 0 tcc_2 tcc_1 tcc_0 th1 th2 th3 th4 th5 th6 th7 mongmrc_decoder"]
    foreach bit {3 2 1 0} {
        set level [expr {(([dict get $mongmrc::nominal tc1] >> $bit) & 1) ? "high" : "low"}]
        lappend lines "rtc1$bit $level tc1_$bit 1k"
    }
    foreach bit {2 1 0} {
        lappend lines "vcc$bit cc$bit 0 0" "rcc$bit cc$bit tcc_$bit 1k"
    }
    foreach section {1 2} {
        lappend lines {*}[section $section]
    }
    lappend lines ".control" "set wr_singlescale"

    # STAGE-1 SHORT at the nominal Miller code
    # The stage-1 current is the current through the short plus the current
    # into the Miller bank, which stays in circuit.
    lappend lines {*}[code_levels vcc {2 1 0} [dict get $mongmrc::nominal tcc]] {*}[drive 0.5 0 1e-3] \
        "ac dec 5 10 100meg"
    foreach section {1 2} {
        lappend lines \
            "let gm = (i(vbp$section) + (v(mp$section) - v(mn$section)) / 1e-3) / ((v(xp$section) - v(xn$section)) / 2)" \
            "wrdata short$section.txt gm"
    }
    lappend lines "destroy all"

    # TWO EXCITATIONS PER MILLER CODE
    for {set code 0} {$code < 8} {incr code} {
        lappend lines {*}[code_levels vcc {2 1 0} $code] {*}[drive 0.5 0 1e12] "ac dec 5 10 100meg" \
            "set drive = \$curplot" {*}[drive 0 1m 1e12] "ac dec 5 10 100meg"
        foreach section {1 2} {
            set s $section
            lappend lines \
                "let vo_a = {\$drive}.v(op$s) - {\$drive}.v(on$s)" \
                "let vx_a = {\$drive}.v(xp$s) - {\$drive}.v(xn$s)" \
                "let io_a = {\$drive}.i(von$s) - {\$drive}.i(vop$s)" \
                "let vo_b = v(op$s) - v(on$s)" \
                "let vx_b = v(xp$s) - v(xn$s)" \
                "let io_b = i(von$s) - i(vop$s)" \
                "let det = vx_a * io_b - vx_b * io_a" \
                "let av = (vo_a * io_b - vo_b * io_a) / det" \
                "let zo = (vx_a * vo_b - vx_b * vo_a) / det" \
                "let yc = {\$drive}.i(vbp$s) / ({\$drive}.v(mp$s) - {\$drive}.v(op$s))" \
                "let yin = {\$drive}.i(vxp$s) / {\$drive}.v(xp$s)" \
                "wrdata opamp${s}_$code.txt av zo yc yin"
        }
        lappend lines "destroy all"
    }
    lappend lines ".endc"
    return [join $lines \n]
}

# PASSIVES DECK

# Both C1 banks driven differentially through 50 ohm a side, one AC run per
# code, so that the current into one terminal over its voltage is the
# single-ended equivalent, ground parasitics of the switches included. The
# kit resistors of the sections and of the common-mode sense are read beside
# them, with their far ends held.
proc model::passives_deck {} {
    variable c1_sizes
    set lines [list "* mongmrc model blocks: C1 banks per code and resistors" \
        {*}[sources] \
        "vdd vdd 0 {vdd}" \
        "vmid mid 0 {vdd / 2}" \
        "vdp dp 0 dc {vdd / 2} ac 0.5" \
        "vdn dn 0 dc {vdd / 2} ac 0.5 180"]
    foreach bit {3 2 1 0} {
        lappend lines "vc1$bit c1$bit 0 0" "rc1$bit c1$bit tc1_$bit 1k"
    }
    foreach section {1 2} {
        lappend lines "rsa$section dp ia$section 50" "vma$section ia$section a$section 0" \
            "rsb$section dn b$section 50" \
            "xc1$section a$section b$section vdd 0 tc1_3 tc1_2 tc1_1 tc1_0 mongmrc_c1bank [sizes c1$section $c1_sizes]"
    }
    foreach {name w l} {r 2.85 69 s 0.69 424} {
        lappend lines "rs$name dp i$name 50" "vi$name i$name a$name 0" "vo$name b$name mid 0" \
            "x$name a$name b$name 0 sky130_fd_pr__res_high_po w=$w l=$l"
    }
    lappend lines ".control" "set wr_singlescale"
    for {set code 0} {$code < 16} {incr code} {
        lappend lines {*}[code_levels vc1 {3 2 1 0} $code] "ac dec 5 1k 10meg" \
            "let y1 = i(vma1) / v(a1)" \
            "let y2 = i(vma2) / v(a2)" \
            "wrdata c1bank_$code.txt y1 y2"
        if {$code == 0} {
            lappend lines \
                "let yr = i(vor) / v(ar)" "let er = (i(vir) - i(vor)) / v(ar)" \
                "let ys = i(vos) / v(as)" "let es = (i(vis) - i(vos)) / v(as)" \
                "wrdata resistors.txt yr er ys es"
        }
        lappend lines "destroy all"
    }
    lappend lines ".endc"
    return [join $lines \n]
}

# READING THE BLOCK RUNS

# Rows of frequency and complex values, {f {re im} {re im} ...}, from a
# wrdata file of count complex vectors.
proc model::complex_rows {file count} {
    set rows {}
    foreach row [mongmrc::read_columns $file [expr {1 + 2 * $count}]] {
        set values [list [lindex $row 0]]
        for {set i 0} {$i < $count} {incr i} {
            lappend values [lrange $row [expr {1 + 2 * $i}] [expr {2 + 2 * $i}]]
        }
        lappend rows $values
    }
    return $rows
}

# The row at frequency f, which the sweep must hold.
proc model::row_at {rows f} {
    foreach row $rows {
        if {abs([lindex $row 0] - $f) <= 1e-6 * $f} {
            return $row
        }
    }
    error "no point at $f Hz in the sweep"
}

proc model::magnitude {value} {
    lassign $value re im
    return [expr {hypot($re, $im)}]
}

proc model::phase_deg {value} {
    lassign $value re im
    return [expr {atan2($im, $re) * 180.0 / acos(-1.0)}]
}

# Capacitance and series resistance of an admittance read at f.
proc model::series_rc {value f} {
    lassign $value re im
    set size [expr {$re * $re + $im * $im}]
    if {$size == 0.0} {
        error "zero admittance at $f Hz"
    }
    set r [expr {$re / $size}]
    set x [expr {-$im / $size}]
    if {$x >= 0.0} {
        error "admittance at $f Hz is not capacitive"
    }
    # A bank without a switch in circuit reads a resistance of a few
    # micro-ohms either side of zero.
    if {$r < 0.0} {
        if {$r < -1e-6 * abs($x)} {
            error "admittance at $f Hz has a negative resistance of $r ohm"
        }
        set r 0.0
    }
    return [dict create c_f [expr {-1.0 / (2.0 * acos(-1.0) * $f * $x)}] r_ohm $r]
}

# Op-amp parameters from rows of frequency, open-circuit gain av, output
# impedance zo, Miller bank admittance and input admittance, and its gm1.
#
# In band av is gm1/(s*Cc) times gm2*Zo, which falls short of 1 by the
# current that the stage-1 and stage-2 output conductances take, about
# 2.5%. gm2 is read from av at gm1_hz, with the dominant pole taken out,
# where the zero and the pole move av by less than 0.05%. The stage-2 pole
# is read from the phase of zo a decade above read_hz, less the tail that zo
# keeps from its fall off ro past the dominant pole. The Miller zero takes
# what av loses at read_hz beyond the dominant pole and the stage-2 pole,
# with either sign, since the nulling resistor can move it into the left
# half plane.
proc model::opamp {rows gm1} {
    variable read_hz
    variable gm1_hz
    set pi [expr {acos(-1.0)}]
    set high_hz [expr {10.0 * $read_hz}]
    lassign [lindex $rows 0] low_hz av_low zo_low
    lassign [row_at $rows $read_hz] - av_band zo_band yc_band yin_band
    lassign [row_at $rows $high_hz] - - zo_high
    lassign [row_at $rows $gm1_hz] - av_low_band
    if {$low_hz > 100.0} {
        error "op-amp sweep starts at $low_hz Hz, above its DC gain"
    }

    set a0 [magnitude $av_low]
    set ro [lindex $zo_low 0]
    set zo [lindex $zo_band 0]
    set cc [expr {[lindex $yc_band 1] / (2.0 * $pi * $read_hz)}]
    set cin [expr {[lindex $yin_band 1] / (2.0 * $pi * $read_hz)}]
    if {$a0 < 10.0} {
        error "op-amp DC gain of $a0"
    }
    if {$zo <= 0.0 || $ro <= $zo} {
        error "op-amp output resistance of $zo ohm in band and $ro ohm at DC"
    }
    if {$cc <= 0.0 || $cin <= 0.0} {
        error "Miller bank ($cc F) or op-amp input ($cin F) is not capacitive at $read_hz Hz"
    }
    set gain [magnitude $av_low_band]
    set share [expr {$gain * 2.0 * $pi * $gm1_hz * $cc * sqrt(1.0 + ($gain / $a0) ** 2) / $gm1}]
    if {$share <= 0.0 || $share > 1.0} {
        error "op-amp passes [format %.4g $share] of gm1/(s*Cc) at $gm1_hz Hz"
    }
    set gm2 [expr {$share / $zo}]
    set dominant_hz [expr {$gm1 * $share / (2.0 * $pi * $cc * $a0)}]

    # STAGE-2 POLE
    lassign $zo_high zr zi
    set lag [expr {-$zi - ($ro - $zo) * $dominant_hz / $high_hz}]
    if {$zr <= 0.0 || $lag <= 0.0} {
        error "op-amp output impedance at $high_hz Hz ($zr, $zi ohm) shows no stage-2 pole"
    }
    set pole_hz [expr {$high_hz * $zr / $lag}]

    # MILLER ZERO
    set phase [phase_deg $av_band]
    if {$phase > 0.0 || $phase < -180.0} {
        error "op-amp gain phase of $phase deg at $read_hz Hz"
    }
    set rest [expr {-$phase * $pi / 180.0 - atan($read_hz / $dominant_hz) - atan($read_hz / $pole_hz)}]
    if {abs($rest) >= 0.4 * $pi} {
        error "op-amp gain phase of $phase deg at $read_hz Hz leaves no Miller zero"
    }
    set zero_s [expr {tan($rest) / (2.0 * $pi * $read_hz)}]
    return [dict create cc_f $cc cin_f $cin a0 $a0 gm2_s $gm2 zo_ohm $zo ro_ohm $ro pole_hz $pole_hz zero_s $zero_s]
}

# All model parameters from the run folder of the two block decks. The
# source, the macro load with its output wiring, the wiring between the
# sections and at the op-amp inputs are the values that the fixture, the
# biquad and the top level carry.
proc model::parameters {dir} {
    variable gm1_hz
    variable read_hz
    set pi [expr {acos(-1.0)}]
    set values [dict create source_ohm 50 load_ohm 25e3 load_f 2.04e-12 mid_f 100e-15 x_wire_f 30e-15]

    # RESISTORS
    lassign [row_at [complex_rows [file join $dir resistors.txt] 4] $read_hz] - yr er ys es
    foreach name {r_ohm sense_ohm} value [list $yr $ys] {
        if {[lindex $value 0] <= 0.0} {
            error "resistor reads a conductance of [lindex $value 0] S"
        }
        dict set values $name [expr {1.0 / [lindex $value 0]}]
    }
    set end [expr {[lindex $er 1] / (2.0 * $pi * $read_hz)}]
    if {$end <= 0.0} {
        error "resistor end capacitance of $end F"
    }
    dict set values r_end_f $end

    foreach section {1 2} {
        # STAGE 1
        set gm1 [magnitude [lindex [row_at [complex_rows [file join $dir short$section.txt] 1] $gm1_hz] 1]]
        if {$gm1 <= 0.0} {
            error "section $section: no stage-1 current into the short"
        }
        dict set values s$section.gm1_s $gm1

        # C1 BANK
        for {set code 0} {$code < 16} {incr code} {
            set rows [complex_rows [file join $dir c1bank_$code.txt] 2]
            set bank [series_rc [lindex [row_at $rows $read_hz] $section] $read_hz]
            dict set values s$section.c1_f.$code [dict get $bank c_f]
            dict set values s$section.c1_ohm.$code [dict get $bank r_ohm]
        }

        # OP-AMP AND MILLER BANK
        for {set code 0} {$code < 8} {incr code} {
            set opamp [opamp [complex_rows [file join $dir opamp${section}_$code.txt] 4] $gm1]
            dict for {name value} $opamp {
                dict set values s$section.$name.$code $value
            }
        }
    }
    return $values
}

proc model::write_parameters {file values title} {
    set channel [open $file w]
    puts $channel "# $title"
    dict for {name value} $values {
        puts $channel [format "%s %.10g" $name $value]
    }
    close $channel
}

# MODEL RUNS

proc model::compile {dir} {
    variable root
    set program [file join $dir mongmrc.vvp]
    file delete $program
    exec iverilog -g2012 -o $program [file join $root model mongmrc.sv] 2>@1
    return $program
}

# The figures that the model prints, as a dict. Every line must be a figure
# or Icarus's own $finish notice, and every figure must be there once.
proc model::read_figures {text} {
    variable figures
    set values {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [regexp {^\S+: \$finish called} $line]} continue
        if {![regexp {^(\w+) = (\S+)$} $line -> name value]} {
            error "unreadable model line: $line"
        }
        if {$name ni $figures} {
            error "unknown model figure $name"
        }
        if {[dict exists $values $name]} {
            error "model figure $name printed twice"
        }
        if {![string is double -strict $value] || $value != $value || abs($value) > 1e30} {
            error "model figure $name is not a number: $value"
        }
        dict set values $name $value
    }
    foreach name $figures {
        if {![dict exists $values $name]} {
            error "model printed no $name"
        }
    }
    return $values
}

proc model::run {program parameters tc1 tcc} {
    set text [exec vvp -n $program +params=$parameters +tc1=$tc1 +tcc=$tcc 2>@1]
    return [read_figures $text]
}

# Worst relative error of the model's corners against the transistors', in
# percent, over rows that carry tc1, tcc and f3db_hz. Every transistor pair
# must have its model row.
proc model::worst_error {model transistor} {
    if {[llength $transistor] == 0} {
        error "no transistor rows"
    }
    set worst ""
    foreach row $transistor {
        set match [mongmrc::find_pair $model [dict get $row tc1] [dict get $row tcc]]
        if {$match eq ""} {
            error "no model row for tc1 [dict get $row tc1] tcc [dict get $row tcc]"
        }
        set reference [dict get $row f3db_hz]
        if {![string is double -strict $reference] || $reference <= 0.0} {
            error "transistor corner of $reference Hz"
        }
        set error [expr {100.0 * abs([dict get $match f3db_hz] - $reference) / $reference}]
        if {$worst eq "" || $error > $worst} {
            set worst $error
        }
    }
    return $worst
}
