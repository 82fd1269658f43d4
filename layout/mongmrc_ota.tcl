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

# One metal 3 riser per net, right of the transistors. claim refuses a metal 2 line that would short another net's line.
set bus_nets {vcm inp inn tail tailp tailn ib1 ib2 pd pdb clamp clampb cmi cmx outp outn avg mp gp gn mn vdd}
set bus_x0 71.5
set bus_pitch 1.2
set hooks {}
set span [dict create]

proc riser_x {net} {
    global bus_nets bus_x0 bus_pitch
    set index [lsearch -exact $bus_nets $net]
    if {$index < 0} { error "no riser for $net" }
    return [expr {$bus_x0 + $index * $bus_pitch}]
}

proc claim {net y x1 x2} {
    global hooks
    set lo [expr {min($x1, $x2)}]
    set hi [expr {max($x1, $x2)}]
    foreach other $hooks {
        lassign $other onet oy olo ohi
        if {$onet ne $net && abs($oy - $y) < 1.0 && $olo < $hi + 0.5 && $ohi > $lo - 0.5} {
            error "$net line at $y crosses $onet line at $oy"
        }
    }
    lappend hooks [list $net $y $lo $hi]
    hwire metal2 $y $lo $hi
}

proc hook {net y x} {
    global span
    set riser [riser_x $net]
    claim $net $y $x $riser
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

# Lane to the ring on the left
proc rail {net y x2} {
    global ring_left
    claim $net $y [expr {$ring_left + 0.4}] $x2
    via1 [expr {$ring_left + 0.4}] $y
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
set ring_right 69.5
set res_x 99.4
set axis 28.9  ;# the tail, the input pair, the loads and stage 2 are centred here
set gap 0.6

# NMOS GUARD RING, THE ONLY SUBSTRATE TIE
ring psd psc $ring_left 0.0 $ring_right 66.8
port vss metal1 $ring_left 0.0 [expr {$ring_left + 0.8}] 0.8

# The strips keep every diffusion within the 15 um latch-up distance of a tap.
tapband psd psc 20.5
tapband psd psc 48.0

# N-WELL AND ITS RING ON VDD
rect nwell [expr {$ring_left - 0.5}] 68.8 [expr {$ring_right + 0.5}] 138.5
ring nsd nsc $ring_left 69.3 $ring_right 138.0
port vdd metal1 $ring_left 137.2 [expr {$ring_left + 0.8}] 138.0
tapband nsd nsc 84.8
tapband nsd nsc 106.7
tapband nsd nsc 121.9

# SMALL NMOS: POWER-DOWN AND CLAMP SWITCHES
# M23 is drawn as two 5 um halves because the generator staggers the gate contacts of two 0.15 um fingers.
set y 11.6
set x 4.0
foreach {name model w l} {
    m14 nfet_01v8 1 0.35  m15 nfet_01v8 2 0.5  m16 nfet_01v8 2 0.5  m22 nfet_01v8 1 0.35
    m23a nfet_01v8 5 0.15  m23b nfet_01v8 5 0.15  m25 nfet_01v8 4 0.15
} {
    set x [expr {[device $name $model $w $l 1 $x $y] + 1.6}]
}

set tracks [dict create pdb 2.0 ib1 3.2 ib2 4.4 clampb 5.6 outp 6.8 outn 8.0 mp 9.2 mn 10.4]
foreach {name s d gate} {
    m14 vss pdb pd  m15 vss ib1 pd  m16 vss ib2 pd  m22 vss clampb clamp
    m23a outp outn clamp  m23b outp outn clamp  m25 mp mn clamp
} {
    foreach k {0 1} net [list $s $d] {
        if {$net eq "vss"} {
            vwire metal1 [stripe_x $name $k] [param $name y] 0.4
        } else {
            sd_down $name $k [dict get $tracks $net]
        }
    }
    gate_up $name [expr {$gate eq "pd" ? 18.2 : 19.4}]
}
dict for {net y} $tracks {
    track $net $y [stripe_x m14 0]
}
track pd 18.2 [stripe_x m14 0]
track clamp 19.4 [stripe_x m22 0]

# STAGE-2 SINKS, THE IB2 DIODE AND THE CMFB TAILS
# The 8 um diode shares the row's top edge, so the gate bar runs straight across.
# The CMFB tails mirror ib1 but are placed here, because the tail row has no room left. They sit B A B A B, tailn
# as three 4-finger units and tailp as two 2-finger units, so that both have one centroid.
set y 21.6
set x 2.6
set x [expr {[device ds1 nfet_01v8 10 1 1 $x $y] + $gap}]
set x [expr {[device m11a nfet_01v8 10 1 4 $x $y] + $gap}]
set x [expr {[device m12a nfet_01v8 10 1 4 $x $y] + $gap}]
set x [expr {[device m10 nfet_01v8 8 1 1 $x [expr {$y + 2}]] + $gap}]
set x [expr {[device m12b nfet_01v8 10 1 4 $x $y] + $gap}]
set x [expr {[device m11b nfet_01v8 10 1 4 $x $y] + $gap}]
set x [expr {[device ds2 nfet_01v8 10 1 1 $x $y] + 1.2}]
set x [expr {[device dct1 nfet_01v8 10 1 1 $x $y] + $gap}]
set x [expr {[device mc6a nfet_01v8 10 1 4 $x $y] + $gap}]
set x [expr {[device mc3a nfet_01v8 10 1 2 $x $y] + $gap}]
set x [expr {[device mc6b nfet_01v8 10 1 4 $x $y] + $gap}]
set x [expr {[device mc3b nfet_01v8 10 1 2 $x $y] + $gap}]
set x [expr {[device mc6c nfet_01v8 10 1 4 $x $y] + $gap}]
device dct2 nfet_01v8 10 1 1 $x $y

hwire metal1 [gate_y m11a] [expr {[stripe_x m11a 0] + 0.165}] [expr {[stripe_x m11b 4] - 0.165}] 0.23
hwire metal1 [gate_y mc6a] [expr {[stripe_x mc6a 0] + 0.165}] [expr {[stripe_x mc6c 4] - 0.165}] 0.23
foreach name {ds1 ds2 dct1 dct2} { dummy $name 24.6 }
rail vss 24.6 [stripe_x dct2 1]
foreach name {m11a m12a m12b m11b mc6a mc6b mc6c} { taps $name {0 2 4} 24.6 }
foreach name {mc3a mc3b} { taps $name {0 2} 24.6 }
taps m10 0 24.6
tie m10 1
foreach name {mc3a mc3b} { taps $name 1 22.6 }
foreach name {m11a m11b} { taps $name {1 3} 26.6 }
foreach name {m12a m12b} { taps $name {1 3} 28.6 }
foreach name {mc6a mc6b mc6c} { taps $name {1 3} 30.6 }
track tailp 22.6 [stripe_x mc3a 1]
track outp 26.6 [stripe_x m11a 1]
track outn 28.6 [stripe_x m11a 1]
track tailn 30.6 [stripe_x mc6a 1]
gate_up m10 33.0
track ib2 33.0 [stripe_x m10 0]
gate_up mc6a 34.2
track ib1 34.2 [stripe_x mc6a 0]

# TAIL ROW: TAIL AND IB1 DIODE WITH DUMMIES
set y 35.8
set x [expr {$axis - 26.435}]
set x [expr {[device dt1 nfet_01v8 10 1 1 $x $y] + $gap}]
set x [expr {[device m2a nfet_01v8 10 1 16 $x $y] + $gap}]
set x [expr {[device m1 nfet_01v8 10 1 4 $x $y] + $gap}]
set x [expr {[device m2b nfet_01v8 10 1 16 $x $y] + $gap}]
device dt2 nfet_01v8 10 1 1 $x $y

hwire metal1 [gate_y m2a] [expr {[stripe_x m2a 0] + 0.165}] [expr {[stripe_x m2b 16] - 0.165}] 0.23
foreach name {dt1 dt2} { dummy $name 37.0 }
rail vss 37.0 [stripe_x dt2 1]
foreach name {m2a m2b} { taps $name [even 16] 37.0 }
taps m1 {0 2 4} 37.0
foreach name {m2a m2b} { taps $name [odd 16] 39.4 }
tie m1 1
tie m1 3
track tail 39.4 [stripe_x m2a 1]
gate_up m1 47.2
track ib1 47.2 [stripe_x m1 0]

# INPUT PAIR ABBA WITH END DUMMIES, CMFB PAIR BESIDE IT
# The CMFB pair sits B A B A B between dummies, the vcm side as three 2-finger units and the avg side as two single
# fingers, so that the 3:1 pair keeps one centroid.
set y 48.8
set x [expr {$axis - 18.4}]
set x [expr {[device di1 nfet_01v8_lvt 11 2 1 $x $y] + $gap}]
set x [expr {[device m3a nfet_01v8_lvt 11 2 3 $x $y] + $gap}]
set x [expr {[device m4a nfet_01v8_lvt 11 2 3 $x $y] + $gap}]
set x [expr {[device m4b nfet_01v8_lvt 11 2 3 $x $y] + $gap}]
set x [expr {[device m3b nfet_01v8_lvt 11 2 3 $x $y] + $gap}]
set x [expr {[device di2 nfet_01v8_lvt 11 2 1 $x $y] + 1.2}]
set y 49.8  ;# the 10 um CMFB devices share the row's top edge
set x [expr {[device dc1 nfet_01v8_lvt 10 1 1 $x $y] + $gap}]
set x [expr {[device mc2a nfet_01v8_lvt 10 1 2 $x $y] + $gap}]
set x [expr {[device mc1a nfet_01v8_lvt 10 1 1 $x $y] + $gap}]
set x [expr {[device mc2b nfet_01v8_lvt 10 1 2 $x $y] + $gap}]
set x [expr {[device mc1b nfet_01v8_lvt 10 1 1 $x $y] + $gap}]
set x [expr {[device mc2c nfet_01v8_lvt 10 1 2 $x $y] + $gap}]
device dc2 nfet_01v8_lvt 10 1 1 $x $y

foreach name {m3a m4a m4b m3b mc2a mc2b mc2c} { gatebar $name }
foreach name {di1 di2 dc1 dc2} { dummy $name 50.4 }
rail vss 50.4 [stripe_x dc2 1]
foreach name {m3a m4a m4b m3b} { taps $name {0 2} 51.6 }
foreach name {m3a m3b} { taps $name {1 3} 52.8 }
foreach name {m4a m4b} { taps $name {1 3} 54.0 }
foreach name {mc1a mc1b} { taps $name 0 55.2 }
foreach name {mc1a mc1b} { taps $name 1 56.4 }
foreach name {mc2a mc2b mc2c} { taps $name 1 57.6 }
foreach name {mc2a mc2b mc2c} { taps $name {0 2} 58.8 }
track tail 51.6 [stripe_x m3a 0]
track gp 52.8 [stripe_x m3a 1]
track gn 54.0 [stripe_x m3a 1]
track tailp 55.2 [stripe_x mc1a 0]
track cmi 56.4 [stripe_x mc1a 1]
track cmx 57.6 [stripe_x mc2a 1]
track tailn 58.8 [stripe_x mc2a 0]
foreach name {m3a m3b} { gate_up $name 61.2 }
foreach name {m4a m4b} { gate_up $name 62.4 }
foreach name {mc1a mc1b} { gate_up $name 63.6 }
foreach name {mc2a mc2b mc2c} { gate_up $name 64.8 }
track inp 61.2 [stripe_x m3a 0]
track inn 62.4 [stripe_x m3a 0]
track avg 63.6 [stripe_x mc1a 0]
track vcm 64.8 [stripe_x mc2a 0]

# STAGE-1 LOADS ABBAABBA
set y 72.3
set x [expr {$axis - 23.9}]
foreach name {m5a m6a m6b m5b m5c m6c m6d m5d} {
    set x [expr {[device $name pfet_01v8_lvt 10 1 4 $x $y] + $gap}]
}

hwire metal1 [gate_y m5a] [expr {[stripe_x m5a 0] + 0.165}] [expr {[stripe_x m5d 4] - 0.165}] 0.23
foreach name {m5a m5b m5c m5d} { taps $name {0 2 4} 73.3 }
foreach name {m6a m6b m6c m6d} { taps $name {0 2 4} 74.8 }
foreach name {m5a m5b m5c m5d} { taps $name {1 3} 76.3 }
foreach name {m6a m6b m6c m6d} { taps $name {1 3} 79.3 }
track gp 76.3 [stripe_x m5a 1]
track gn 79.3 [stripe_x m5a 1]
gate_up m5a 83.8
track cmi 83.8 [stripe_x m5a 0]

# Degeneration side by side in the resistor column. R2 sits 1.5 um higher so each bottom head meets its own lane.
resistor r1 1p41 13.1 $res_x [expr {73.3 + 7.55}]
resistor r2 1p41 13.1 [expr {$res_x + 1.75}] [expr {74.8 + 7.55}]
foreach {name net first y} {r1 lsp m5a 73.3 r2 lsn m6a 74.8} {
    lassign [res_pad $name bottom] px py
    via1 $px $py
    claim $net $y [stripe_x $first 0] $px
    lassign [res_pad $name top] px py
    via1 $px $py
    hook vdd $py $px
}

# STAGE 2 AND THE POWER-DOWN HEADER
set y 85.6
set x [expr {$axis - 18.355}]
set x [expr {[device m8 pfet_01v8_lvt 20 1 8 $x $y] + 1.2}]
set x [expr {[device m7 pfet_01v8 20 0.35 20 $x $y] + 1.2}]
device m9 pfet_01v8_lvt 20 1 8 $x $y

foreach name {m8 m7 m9} { gatebar $name }
taps m7 [even 20] 87.6
taps m7 [odd 20] 91.6
foreach name {m8 m9} { taps $name [even 8] 91.6 }
taps m8 [odd 8] 95.6
taps m9 [odd 8] 99.6
rail vdd 87.6 [stripe_x m7 20]
track vdd 87.6 [stripe_x m7 0]
claim head 91.6 [stripe_x m8 0] [stripe_x m9 8]
track outp 95.6 [stripe_x m8 1]
track outn 99.6 [stripe_x m8 1]
gate_up m7 107.1
gate_up m8 108.3
gate_up m9 109.5
track pd 107.1 [stripe_x m7 0]
track gp 108.3 [stripe_x m8 0]
track gn 109.5 [stripe_x m8 0]

# SMALL PMOS: POWER-DOWN AND CLAMP
set y 122.7
set x 4.0
foreach {name model w l nf} {
    m13 pfet_01v8 2 0.35 1  m17 pfet_01v8 1 0.5 1  m21 pfet_01v8 2 0.35 1
    m19 pfet_01v8_lvt 4 0.35 1  m20 pfet_01v8_lvt 4 0.35 1  m24 pfet_01v8_lvt 5 0.35 2
    m26 pfet_01v8_lvt 8 0.35 1
} {
    set x [expr {[device $name $model $w $l $nf $x $y] + ($name eq "m21" ? 2.4 : 1.6)}]
}

set tracks [dict create vdd 110.7 pdb 111.9 cmi 113.1 gp 114.3 outp 115.5 gn 116.7 outn 117.9 \
    clampb 119.1 mp 120.3 mn 121.5]
set gates [dict create pd 132.2 pdb 133.4 clamp 134.6 clampb 135.8]
gatebar m24
foreach {name stripes gate} {
    m13 {vdd pdb} pd  m17 {vdd cmi} pdb  m21 {vdd clampb} clamp
    m19 {outp gp} pdb  m20 {outn gn} pdb  m24 {outp outn outp} clampb
    m26 {mp mn} clampb
} {
    set k 0
    foreach net $stripes {
        sd_down $name $k [dict get $tracks $net]
        incr k
    }
    gate_up $name [dict get $gates $gate]
}
rail vdd 110.7 [stripe_x m21 0]
dict for {net y} $tracks {
    if {$net ne "vdd"} {
        track $net $y [stripe_x m13 0]
    }
}
dict for {net y} $gates {
    track $net $y [stripe_x m13 0]
}

# CMFB DIODES B A B A B BESIDE THE SWITCHES
# The cmx diode is three 4-finger units and the cmo diode two 2-finger units, as in the pair.
set y 122.7
set x 32.0
set x [expr {[device mc5a pfet_01v8_lvt 10 1 4 $x $y] + $gap}]
set x [expr {[device mc4a pfet_01v8_lvt 10 1 2 $x $y] + $gap}]
set x [expr {[device mc5b pfet_01v8_lvt 10 1 4 $x $y] + $gap}]
set x [expr {[device mc4b pfet_01v8_lvt 10 1 2 $x $y] + $gap}]
device mc5c pfet_01v8_lvt 10 1 4 $x $y

foreach name {mc5a mc4a mc5b mc4b mc5c} { gatebar $name }
foreach name {mc4a mc4b} { taps $name {0 2} 123.7 }
foreach name {mc4a mc4b} { taps $name 1 125.2 }
foreach name {mc5a mc5b mc5c} { taps $name {0 2 4} 126.7 }
foreach name {mc5a mc5b mc5c} { taps $name {1 3} 128.2 }
foreach name {mc4a mc4b} { tie $name 1 }
foreach name {mc5a mc5b mc5c} {
    tie $name 1
    tie $name 3
}
track cmi 125.2 [stripe_x mc4a 1]
track cmx 128.2 [stripe_x mc5a 1]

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

# CMFB diode degeneration, 3 x 18.935 um for 56.8 um on the cmo side and one 18.9 um segment on the cmx side
# between the second and third. The single segment sits 3 um higher, so that the lower jumper passes under its
# head and each top head meets its own source lane.
resistor rco0 1p41 18.935 $res_x [expr {123.7 - 1.0 - 18.935 / 2.0}]
resistor rco1 1p41 18.935 [expr {$res_x + 3.5}] [expr {123.7 - 1.0 - 18.935 / 2.0}]
resistor rco2 1p41 18.935 [expr {$res_x + 7.0}] [expr {123.7 - 1.0 - 18.935 / 2.0}]
resistor rcx 1p41 18.9 [expr {$res_x + 5.25}] [expr {126.7 - 1.0 - 18.9 / 2.0}]
foreach {first second end} {rco0 rco1 top rco1 rco2 bottom} {
    lassign [res_pad $first $end] x1 y1
    lassign [res_pad $second $end] x2 y2
    hwire metal1 $y1 $x1 $x2 0.5
}
foreach {name net first vdd_end} {rco2 src1 mc4a rco0 rcx src2 mc5a rcx} {
    lassign [res_pad $name top] px py
    via1 $px $py
    claim $net $py [stripe_x $first 0] $px
    lassign [res_pad $vdd_end bottom] px py
    via1 $px $py
    hook vdd $py $px
}

# Nulling resistors side by side, R4 1.5 um higher so that its lines clear R3's
resistor r3 2p85 3 [expr {$res_x + 10.5}] 132.0
resistor r4 2p85 3 [expr {$res_x + 13.7}] 133.5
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

# CMFB pair degeneration R5, 2 x 12 um for 24 um. The tailn end steps up 1.5 um so that the two lines run side by side.
resistor rd1 1p41 12 [expr {$res_x + 5.0}] 73.0
resistor rd2 1p41 12 [expr {$res_x + 6.75}] 73.0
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
