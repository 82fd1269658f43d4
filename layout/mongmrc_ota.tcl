cellname rename (UNNAMED) mongmrc_ota
snap internal

# DRAWING PRIMITIVES

proc grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box [grid [expr {min($x1, $x2)}]]um [grid [expr {min($y1, $y2)}]]um \
        [grid [expr {max($x1, $x2)}]]um [grid [expr {max($y1, $y2)}]]um
    paint $layer
}

proc hwire {layer y x1 x2 {width 0.6}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.23}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

# Via 1 pads overhang along the run, metal 1 vertically and metal 2 horizontally.
proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.19}] [expr {$x + 0.13}] [expr {$y + 0.19}]
    rect metal2 [expr {$x - 0.19}] [expr {$y - 0.13}] [expr {$x + 0.19}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.23}] [expr {$y - 0.23}] [expr {$x + 0.23}] [expr {$y + 0.23}]
    rect metal3 [expr {$x - 0.23}] [expr {$y - 0.23}] [expr {$x + 0.23}] [expr {$y + 0.23}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc port {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name center $layer
}

# DEVICES

# Diffusion's lower-left corner at (x, y). Gates are contacted on top only, so that stripes can leave downwards.
proc device {name model w l nf x y} {
    global devices
    set pitch [expr {$l + 0.29}]
    set pmos [string match pfet* $model]
    set xmargin [expr {$pmos ? 0.18 : 0.0}]
    set ymargin [expr {$pmos ? 0.31 : 0.13}]
    box [grid [expr {$x - $xmargin}]]um [grid [expr {$y - $ymargin}]]um [grid [expr {$x - $xmargin}]]um [grid [expr {$y - $ymargin}]]um
    magic::gencell sky130::sky130_fd_pr__$model $name w $w l $l nf $nf guard 0 botc 0
    select cell $name
    set bounds [box values]
    select clear
    set left [expr {[lindex $bounds 0] * 0.005 + $xmargin}]
    set top [expr {[lindex $bounds 3] * 0.005 - ($pmos ? 0.5 : 0.44)}]
    if {abs($left - $x) > 0.004 || abs($top - $y - $w) > 0.004} {
        error "$name landed at $left, [expr {$top - $w}] instead of $x, $y"
    }
    dict set devices $name [dict create x $x y $y w $w l $l nf $nf pitch $pitch pmos $pmos]
    return [expr {$x + $nf * $pitch + 0.29}]
}

proc param {name key} {
    global devices
    return [dict get $devices $name $key]
}

# Stripe centre, counted from the left
proc stripe_x {name k} {
    return [expr {[param $name x] + 0.145 + $k * [param $name pitch]}]
}

proc diff_top {name} {
    return [expr {[param $name y] + [param $name w]}]
}

# Gate bar centre line
proc gate_y {name} {
    return [expr {[diff_top $name] + ([param $name pmos] ? 0.32 : 0.275)}]
}

proc gatebar {name} {
    set left [expr {[stripe_x $name 0] + 0.165}]
    set right [expr {[stripe_x $name [param $name nf]] - 0.165}]
    hwire metal1 [gate_y $name] $left $right 0.23
}

# Stripe to gate bar (diode or dummy)
proc tie {name k} {
    set x [stripe_x $name $k]
    set inner [expr {$k == 0 ? $x + 0.3 : ($k == [param $name nf] ? $x - 0.3 : $x)}]
    rect metal1 [expr {min($x - 0.115, $inner)}] [expr {[diff_top $name] - 0.3}] \
        [expr {max($x + 0.115, $inner)}] [expr {[gate_y $name] + 0.115}]
}

# Stripes onto a lane
proc taps {name ks y} {
    foreach k $ks {
        via1 [stripe_x $name $k] $y
    }
}

proc even {nf} {
    set ks {}
    for {set k 0} {$k <= $nf} {incr k 2} { lappend ks $k }
    return $ks
}

proc odd {nf} {
    set ks {}
    for {set k 1} {$k <= $nf} {incr k 2} { lappend ks $k }
    return $ks
}

# Gate up to a track
proc gate_up {name y} {
    set x [expr {([stripe_x $name 0] + [stripe_x $name 1]) / 2.0}]
    vwire metal1 $x [expr {[gate_y $name] - 0.1}] [expr {$y + 0.19}]
    via1 $x $y
}

# Stripe down to a track
proc sd_down {name k y} {
    set x [stripe_x $name $k]
    vwire metal1 $x [param $name y] [expr {$y - 0.19}]
    via1 $x $y
}

# Dummy on vss
proc dummy {name y} {
    tie $name 0
    taps $name {0 1} $y
}

# Centred at (cx, cy), with its head pads 1 um beyond each end of the body
proc resistor {name wcode l cx cy} {
    global resistors
    set width [dict get {0p69 0.69 1p41 1.41 2p85 2.85} $wcode]
    box [grid [expr {$cx - $width / 2.0}]]um [grid [expr {$cy - $l / 2.0 - 2.08}]]um \
        [grid [expr {$cx - $width / 2.0}]]um [grid [expr {$cy - $l / 2.0 - 2.08}]]um
    magic::gencell sky130::sky130_fd_pr__res_high_po_$wcode $name l $l guard 0
    dict set resistors $name [dict create x $cx bottom [expr {$cy - $l / 2.0 - 1.0}] top [expr {$cy + $l / 2.0 + 1.0}]]
}

proc res_pad {name end} {
    global resistors
    return [list [dict get $resistors $name x] [dict get $resistors $name $end]]
}

# BUS

# One metal 3 riser per net, right of the transistors. hook refuses a metal 2 line that would short another net's line.
set bus_nets {vcm inp inn tail tailp tailn ib1 ib2 repsink rep pd pdb clamp clampb cmi cmx head outp outn avg mp gp gn mn vdd}
set bus_x0 69.0
set bus_pitch 1.2
set hooks {}
set span [dict create]

proc riser_x {net} {
    global bus_nets bus_x0 bus_pitch
    set index [lsearch -exact $bus_nets $net]
    if {$index < 0} { error "no riser for $net" }
    return [expr {$bus_x0 + $index * $bus_pitch}]
}

proc hook {net y x} {
    global hooks span
    set riser [riser_x $net]
    set lo [expr {min($x, $riser)}]
    set hi [expr {max($x, $riser)}]
    foreach other $hooks {
        lassign $other onet oy olo ohi
        if {$onet ne $net && abs($oy - $y) < 1.0 && $olo < $hi + 0.5 && $ohi > $lo - 0.5} {
            error "hook $net at $y crosses hook $onet at $oy"
        }
    }
    lappend hooks [list $net $y $lo $hi]
    hwire metal2 $y $lo $hi
    via2 $riser $y
    if {[dict exists $span $net]} {
        lassign [dict get $span $net] ylo yhi
        dict set span $net [list [expr {min($ylo, $y)}] [expr {max($yhi, $y)}]]
    } else {
        dict set span $net [list $y $y]
    }
}

# Lane or track to its riser
proc track {net y x1} {
    hook $net $y [expr {$x1 - 0.3}]
}

# RINGS

proc band {diff cont x1 y1 x2 y2} {
    rect $diff $x1 $y1 $x2 $y2
    rect locali $x1 $y1 $x2 $y2
    rect metal1 $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        set c [expr {($y1 + $y2) / 2.0}]
        rect $cont [expr {$x1 + 0.3}] [expr {$c - 0.17}] [expr {$x2 - 0.3}] [expr {$c + 0.17}]
        rect mcon [expr {$x1 + 0.3}] [expr {$c - 0.17}] [expr {$x2 - 0.3}] [expr {$c + 0.17}]
    } else {
        set c [expr {($x1 + $x2) / 2.0}]
        rect $cont [expr {$c - 0.17}] [expr {$y1 + 0.3}] [expr {$c + 0.17}] [expr {$y2 - 0.3}]
        rect mcon [expr {$c - 0.17}] [expr {$y1 + 0.3}] [expr {$c + 0.17}] [expr {$y2 - 0.3}]
    }
}

proc ring {diff cont x1 y1 x2 y2} {
    band $diff $cont $x1 $y1 $x2 [expr {$y1 + 0.8}]
    band $diff $cont $x1 [expr {$y2 - 0.8}] $x2 $y2
    band $diff $cont $x1 [expr {$y1 + 0.8}] [expr {$x1 + 0.8}] [expr {$y2 - 0.8}]
    band $diff $cont [expr {$x2 - 0.8}] [expr {$y1 + 0.8}] $x2 [expr {$y2 - 0.8}]
}

# Tap strip in diffusion and local interconnect only, so that it passes under every metal
proc tapband {diff cont y} {
    global ring_left ring_right
    set x1 [expr {$ring_left + 0.8}]
    set x2 [expr {$ring_right - 0.8}]
    rect $diff $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
    rect locali $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
    rect $cont [expr {$x1 + 0.3}] [expr {$y - 0.085}] [expr {$x2 - 0.3}] [expr {$y + 0.085}]
}

set ring_left 0.0
set ring_right 67.0
set res_x 100.5
set axis 31.0  ;# rows are centred here, each starting half its width to the left
set gap 0.6

# NMOS GUARD RING, THE ONLY SUBSTRATE TIE
ring psd psc $ring_left 0.0 $ring_right 68.0
port vss metal1 $ring_left 0.0 [expr {$ring_left + 0.8}] 0.8

# The strips keep every diffusion within the 15 um latch-up distance of a tap.
tapband psd psc 22.9
tapband psd psc 49.2

# N-WELL AND ITS RING ON VDD
rect nwell [expr {$ring_left - 0.5}] 70.0 [expr {$ring_right + 0.5}] 151.3
ring nsd nsc $ring_left 70.5 $ring_right 150.8
port vdd metal1 $ring_left 150.0 [expr {$ring_left + 0.8}] 150.8
tapband nsd nsc 87.2
tapband nsd nsc 109.1
tapband nsd nsc 126.7

# SMALL NMOS: POWER-DOWN AND CLAMP SWITCHES
# M23 is drawn as two 5 um halves because the generator staggers the gate contacts of two 0.15 um fingers.
set y 14.0
set x 4.0
foreach {name model w l} {
    m14 nfet_01v8 1 0.35  m15 nfet_01v8 2 0.5  m16 nfet_01v8 2 0.5  m22 nfet_01v8 1 0.35
    m23a nfet_01v8 5 0.15  m23b nfet_01v8 5 0.15  m25 nfet_01v8 4 0.15  m28 nfet_01v8 2 0.5
    m30 nfet_01v8 4 0.15  m32 nfet_01v8 4 0.15
} {
    set x [expr {[device $name $model $w $l 1 $x $y] + 1.6}]
}

set tracks [dict create pdb 2.0 ib1 3.2 ib2 4.4 clampb 5.6 outp 6.8 outn 8.0 mp 9.2 mn 10.4 rep 11.6 repsink 12.8]
foreach {name s d gate} {
    m14 vss pdb pd  m15 vss ib1 pd  m16 vss ib2 pd  m22 vss clampb clamp
    m23a outp outn clamp  m23b outp outn clamp  m25 mp mn clamp  m28 repsink rep clamp
    m30 mp rep clamp  m32 mn rep clamp
} {
    foreach k {0 1} net [list $s $d] {
        if {$net eq "vss"} {
            vwire metal1 [stripe_x $name $k] [param $name y] 0.4
        } else {
            sd_down $name $k [dict get $tracks $net]
        }
    }
    gate_up $name [expr {$gate eq "pd" ? 20.6 : 21.8}]
}
dict for {net y} $tracks {
    track $net $y [stripe_x m14 0]
}
track pd 20.6 [stripe_x m14 0]
track clamp 21.8 [stripe_x m22 0]

# STAGE-2 SINKS AND THE IB2 DIODE
# The two 8 um devices share the row's top edge, so the gate bar runs straight across.
set y 24.0
set x [expr {$axis - 16.16}]
set x [expr {[device ds1 nfet_01v8 10 1 1 $x $y] + $gap}]
set x [expr {[device m11a nfet_01v8 10 1 4 $x $y] + $gap}]
set x [expr {[device m12a nfet_01v8 10 1 4 $x $y] + $gap}]
set x [expr {[device m10 nfet_01v8 8 1 1 $x [expr {$y + 2}]] + $gap}]
set x [expr {[device m29 nfet_01v8 8 1 1 $x [expr {$y + 2}]] + $gap}]
set x [expr {[device m12b nfet_01v8 10 1 4 $x $y] + $gap}]
set x [expr {[device m11b nfet_01v8 10 1 4 $x $y] + $gap}]
device ds2 nfet_01v8 10 1 1 $x $y

hwire metal1 [gate_y m11a] [expr {[stripe_x m11a 0] + 0.165}] [expr {[stripe_x m11b 4] - 0.165}] 0.23
foreach name {ds1 ds2} { dummy $name 27.0 }
foreach name {m11a m12a m12b m11b} { taps $name {0 2 4} 27.0 }
taps m10 0 27.0
taps m29 0 27.0
tie m10 1
foreach name {m11a m11b} { taps $name {1 3} 29.0 }
foreach name {m12a m12b} { taps $name {1 3} 31.0 }
taps m29 1 33.0
hwire metal2 27.0 [expr {$ring_left + 0.4}] [stripe_x ds2 1]
via1 [expr {$ring_left + 0.4}] 27.0
track outp 29.0 [stripe_x m11a 1]
track outn 31.0 [stripe_x m11a 1]
track repsink 33.0 [stripe_x m29 1]
gate_up m10 35.4
track ib2 35.4 [stripe_x m10 0]

# TAIL ROW: TAIL, IB1 DIODE AND CMFB TAIL WITH DUMMIES
set y 37.0
set x [expr {$axis - 28.615}]
set x [expr {[device dt1 nfet_01v8 10 1 1 $x $y] + $gap}]
set x [expr {[device m3ca nfet_01v8 10 1 2 $x $y] + $gap}]
set x [expr {[device m2a nfet_01v8 10 1 16 $x $y] + $gap}]
set x [expr {[device m1 nfet_01v8 10 1 2 $x $y] + $gap}]
set x [expr {[device m2b nfet_01v8 10 1 16 $x $y] + $gap}]
set x [expr {[device m3cb nfet_01v8 10 1 2 $x $y] + $gap}]
device dt2 nfet_01v8 10 1 1 $x $y

hwire metal1 [gate_y m3ca] [expr {[stripe_x m3ca 0] + 0.165}] [expr {[stripe_x m3cb 2] - 0.165}] 0.23
foreach name {dt1 dt2} { dummy $name 38.2 }
foreach name {m3ca m1 m3cb} { taps $name {0 2} 38.2 }
foreach name {m2a m2b} { taps $name [even 16] 38.2 }
foreach name {m2a m2b} { taps $name [odd 16] 40.6 }
taps m3ca 1 43.0
taps m3cb 1 45.0
tie m1 1
hwire metal2 38.2 [expr {$ring_left + 0.4}] [stripe_x dt2 1]
via1 [expr {$ring_left + 0.4}] 38.2
track tail 40.6 [stripe_x m2a 1]
track tailp 43.0 [stripe_x m3ca 1]
track tailn 45.0 [stripe_x m3ca 1]
gate_up m1 48.4
track ib1 48.4 [stripe_x m1 0]

# INPUT PAIR ABBA WITH END DUMMIES, CMFB PAIR ABBA BESIDE IT
set y 50.0
set x [expr {$axis - 18.82}]
set x [expr {[device di1 nfet_01v8_lvt 11 3 1 $x $y] + $gap}]
set x [expr {[device m3a nfet_01v8_lvt 11 3 2 $x $y] + $gap}]
set x [expr {[device m4a nfet_01v8_lvt 11 3 2 $x $y] + $gap}]
set x [expr {[device m4b nfet_01v8_lvt 11 3 2 $x $y] + $gap}]
set x [expr {[device m3b nfet_01v8_lvt 11 3 2 $x $y] + $gap}]
set x [expr {[device di2 nfet_01v8_lvt 11 3 1 $x $y] + 2.0}]
set x [expr {[device dc1 nfet_01v8_lvt 10 1 1 $x $y] + $gap}]
set x [expr {[device mc1a nfet_01v8_lvt 10 1 1 $x $y] + $gap}]
set x [expr {[device mc2a nfet_01v8_lvt 10 1 1 $x $y] + $gap}]
set x [expr {[device mc2b nfet_01v8_lvt 10 1 1 $x $y] + $gap}]
set x [expr {[device mc1b nfet_01v8_lvt 10 1 1 $x $y] + $gap}]
device dc2 nfet_01v8_lvt 10 1 1 $x $y

foreach name {m3a m4a m4b m3b} { gatebar $name }
foreach name {di1 di2 dc1 dc2} { dummy $name 50.8 }
hwire metal2 50.8 [expr {$ring_left + 0.4}] [stripe_x dc2 1]
via1 [expr {$ring_left + 0.4}] 50.8
foreach name {m3a m4a m4b m3b} { taps $name {0 2} 52.1 }
foreach name {m3a m3b} { taps $name 1 53.4 }
foreach name {m4a m4b} { taps $name 1 54.7 }
foreach name {mc1a mc1b} { taps $name 0 56.0 }
foreach name {mc2a mc2b} { taps $name 0 59.6 }
foreach name {mc1a mc1b} { taps $name 1 57.3 }
foreach name {mc2a mc2b} { taps $name 1 58.6 }
track tail 52.1 [stripe_x m3a 0]
track gp 53.4 [stripe_x m3a 1]
track gn 54.7 [stripe_x m3a 1]
track tailp 56.0 [stripe_x mc1a 0]
track tailn 59.6 [stripe_x mc1a 0]
track cmi 57.3 [stripe_x mc1a 1]
track cmx 58.6 [stripe_x mc2a 1]
foreach name {m3a m3b} { gate_up $name 62.4 }
foreach name {m4a m4b} { gate_up $name 63.6 }
foreach name {mc1a mc1b} { gate_up $name 64.8 }
foreach name {mc2a mc2b} { gate_up $name 66.0 }
track inp 62.4 [stripe_x m3a 0]
track inn 63.6 [stripe_x m3a 0]
track avg 64.8 [stripe_x mc1a 0]
track vcm 66.0 [stripe_x mc2a 0]

# STAGE-1 LOADS ABBAABBA AND CMFB DIODES ABBA
set y 73.5
set x [expr {$axis - 23.9}]
foreach name {m5a m6a m6b m5b m5c m6c m6d m5d} {
    set x [expr {[device $name pfet_01v8_lvt 10 1 4 $x $y] + $gap}]
}
set x [expr {$x + 1.4}]
foreach name {mc4a mc5a mc5b mc4b} {
    set x [expr {[device $name pfet_01v8_lvt 10 1 1 $x $y] + $gap}]
}

hwire metal1 [gate_y m5a] [expr {[stripe_x m5a 0] + 0.165}] [expr {[stripe_x m5d 4] - 0.165}] 0.23
foreach name {m5a m5b m5c m5d} { taps $name {0 2 4} 74.5 }
foreach name {m6a m6b m6c m6d} { taps $name {0 2 4} 76.0 }
foreach name {m5a m5b m5c m5d} { taps $name {1 3} 77.5 }
foreach name {m6a m6b m6c m6d} { taps $name {1 3} 80.5 }
foreach name {mc4a mc4b} { taps $name 0 79.0 }
foreach name {mc5a mc5b} { taps $name 0 82.0 }
foreach name {mc4a mc5a mc5b mc4b} { tie $name 1 }
track gp 77.5 [stripe_x m5a 1]
track gn 80.5 [stripe_x m5a 1]
gate_up m5a 85.0
foreach name {mc4a mc4b} { gate_up $name 85.0 }
foreach name {mc5a mc5b} { gate_up $name 86.2 }
track cmi 85.0 [stripe_x m5a 0]
track cmx 86.2 [stripe_x mc5a 0]

# Degeneration side by side in the resistor column. R2 sits 1.5 um higher so each bottom head meets its own lane.
resistor r1 1p41 13.1 $res_x [expr {74.5 + 7.55}]
resistor r2 1p41 13.1 [expr {$res_x + 1.75}] [expr {76.0 + 7.55}]
foreach {name first y} {r1 m5a 74.5 r2 m6a 76.0} {
    lassign [res_pad $name bottom] px py
    via1 $px $py
    hwire metal2 $y [stripe_x $first 0] $px
    lassign [res_pad $name top] px py
    via1 $px $py
    hook vdd $py $px
}

# STAGE 2 AND THE POWER-DOWN HEADER
set y 88.0
set x [expr {$axis - 18.355}]
set x [expr {[device m8 pfet_01v8_lvt 20 1 8 $x $y] + 1.2}]
set x [expr {[device m7 pfet_01v8 20 0.35 20 $x $y] + 1.2}]
device m9 pfet_01v8_lvt 20 1 8 $x $y

foreach name {m8 m7 m9} { gatebar $name }
taps m7 [even 20] 90.0
taps m7 [odd 20] 94.0
foreach name {m8 m9} { taps $name [even 8] 94.0 }
taps m8 [odd 8] 98.0
taps m9 [odd 8] 102.0
hwire metal2 90.0 [expr {$ring_left + 0.4}] [stripe_x m7 20]
via1 [expr {$ring_left + 0.4}] 90.0
track vdd 90.0 [stripe_x m7 0]
track head 94.0 [stripe_x m8 0]
track outp 98.0 [stripe_x m8 1]
track outn 102.0 [stripe_x m8 1]
gate_up m7 109.5
gate_up m8 110.7
gate_up m9 111.9
track pd 109.5 [stripe_x m7 0]
track gp 110.7 [stripe_x m8 0]
track gn 111.9 [stripe_x m8 0]

# SMALL PMOS: POWER-DOWN, CLAMP AND REPLICA
set y 127.5
set x 4.0
foreach {name model w l nf} {
    m13 pfet_01v8 2 0.35 1  m17 pfet_01v8 1 0.5 1  m21 pfet_01v8 2 0.35 1
    m19 pfet_01v8_lvt 4 0.35 1  m20 pfet_01v8_lvt 4 0.35 1  m24 pfet_01v8_lvt 5 0.35 2
    m26 pfet_01v8_lvt 8 0.35 1  m27 pfet_01v8_lvt 16 1 1  m31 pfet_01v8_lvt 8 0.35 1
    m33 pfet_01v8_lvt 8 0.35 1
} {
    set x [expr {[device $name $model $w $l $nf $x $y] + ($name eq "m21" ? 2.4 : 1.6)}]
}

set tracks [dict create vdd 113.1 pdb 114.3 cmi 115.5 gp 116.7 outp 117.9 gn 119.1 outn 120.3 \
    clampb 121.5 mp 122.7 mn 123.9 rep 125.1 head 126.3]
set gates [dict create pd 145.0 pdb 146.2 clamp 147.4 clampb 148.6]
gatebar m24
foreach {name stripes gate} {
    m13 {vdd pdb} pd  m17 {vdd cmi} pdb  m21 {vdd clampb} clamp
    m19 {outp gp} pdb  m20 {outn gn} pdb  m24 {outp outn outp} clampb
    m26 {mp mn} clampb  m27 {head rep} rep  m31 {mp rep} clampb  m33 {mn rep} clampb
} {
    set k 0
    foreach net $stripes {
        sd_down $name $k [dict get $tracks $net]
        incr k
    }
    if {$gate eq "rep"} {
        tie $name 1
    } else {
        gate_up $name [dict get $gates $gate]
    }
}
hwire metal2 113.1 [expr {$ring_left + 0.4}] [stripe_x m21 0]
via1 [expr {$ring_left + 0.4}] 113.1
dict for {net y} $tracks {
    if {$net ne "vdd"} {
        track $net $y [stripe_x m13 0]
    }
}
dict for {net y} $gates {
    track $net $y [stripe_x m13 0]
}

# RESISTORS

# Interleaved series segments. Set A sits 3 um above set B, so each set's metal 1 jumpers pass clear of the other's heads.
proc chain {prefix wcode l count x0 pitch ybottom} {
    for {set i 0} {$i < $count} {incr i} {
        foreach side {a b} shift {3.0 0.0} offset {0 1} {
            set name $prefix$side$i
            resistor $name $wcode $l [expr {$x0 + (2 * $i + $offset) * $pitch}] [expr {$ybottom + $shift + $l / 2.0 + 1.0}]
        }
    }
    foreach side {a b} {
        for {set i 0} {$i < $count - 1} {incr i} {
            set end [expr {$i % 2 == 0 ? "top" : "bottom"}]
            lassign [res_pad $prefix$side$i $end] x1 y1
            lassign [res_pad $prefix$side[expr {$i + 1}] $end] x2 y2
            hwire metal1 $y1 $x1 $x2 0.5
        }
    }
}

# CMFB diode degeneration, 3 x 37.865 um for 113.6 um
set chain_x [expr {$res_x + 5.0}]
chain rc 1p41 37.865 3 $chain_x 1.75 79.0
# Side A starts on the src2 lane and side B on the src1 lane.
foreach side {a b} {
    lassign [res_pad rc${side}0 bottom] px py
    via1 $px $py
    hwire metal2 $py [stripe_x mc4a 0] $px
    lassign [res_pad rc${side}2 top] px py
    via1 $px $py
    hook vdd $py $px
}

# Nulling resistors side by side, R4 1.5 um higher so that its lines clear R3's
resistor r3 2p85 3 [expr {$res_x + 1.5}] 135.0
resistor r4 2p85 3 [expr {$res_x + 4.7}] 136.5
foreach {name bottom top} {r3 mp gp r4 mn gn} {
    lassign [res_pad $name bottom] px py
    via1 $px $py
    hook $bottom $py $px
    lassign [res_pad $name top] px py
    via1 $px $py
    hook $top $py $px
}

# Sense resistors, 8 x 53 um a side for 424 um
chain rs 0p69 53 8 $res_x 1.2 3.0
lassign [res_pad rsa7 bottom] xa ya
lassign [res_pad rsb7 bottom] xb yb
vwire metal1 $xa $ya $yb 0.5
hwire metal1 $yb $xa $xb 0.5
via1 $xb $yb
hook avg $yb $xb
lassign [res_pad rsa0 bottom] px py
port sensep metal1 [expr {$px - 0.25}] [expr {$py - 1.0}] [expr {$px + 0.25}] $py
lassign [res_pad rsb0 bottom] px py
port sensen metal1 [expr {$px - 0.25}] [expr {$py - 1.0}] [expr {$px + 0.25}] $py

# CMFB pair degeneration R5, 2 x 48 um for 96 um. The tailn end steps up 1.5 um so that the two lines run side by side.
resistor rd1 1p41 48 [expr {$res_x + 21.0}] 40.0
resistor rd2 1p41 48 [expr {$res_x + 22.75}] 40.0
lassign [res_pad rd1 top] x1 y1
lassign [res_pad rd2 top] x2 y2
hwire metal1 $y1 $x1 $x2 0.5
lassign [res_pad rd1 bottom] px py
via1 $px $py
hook tailp $py $px
lassign [res_pad rd2 bottom] px py
vwire metal1 $px $py [expr {$py + 1.69}] 0.5
via1 $px [expr {$py + 1.5}]
hook tailn [expr {$py + 1.5}] $px

# RISERS AND PORT LABELS
dict for {net range} $span {
    lassign $range ylo yhi
    vwire metal3 [riser_x $net] [expr {$ylo - 0.23}] [expr {$yhi + 0.23}] 0.5
}
foreach net {inp inn vcm ib1 ib2 pd clamp outp outn mp mn} {
    lassign [dict get $span $net] ylo yhi
    set x [riser_x $net]
    port $net metal3 [expr {$x - 0.25}] $ylo [expr {$x + 0.25}] [expr {$ylo + 0.5}]
}

# OUTPUT
gds write mongmrc_ota.gds
quit -noprompt
