package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root tcl mongmrc.tcl]

# KNOWN LOOPS
# Common-mode injection as in benches/loop.tcl, on two controlled-source
# paths from the join to the drains: a negative one of 200 through poles at
# 1 kHz and 300 kHz from the sense inputs, and a positive one of 6 through a
# pole at 200 Hz straight from the join. Both sides of the break carry 10 kohm,
# so either injection alone is wrong by about a factor of 2.
set gm 1e-4
set rside 10e3
set cdrain 1e-12
set cjoin 2e-12
set pi [expr {acos(-1.0)}]

set deck {* double injection on two known common-mode loops
.param inject_v = 0 inject_i = 0 join = 1m hold = 1e-18
rdp drainp 0 10k
rdn drainn 0 10k
cdp drainp 0 1p
cdn drainn 0 1p
rjp outp 0 10k
rjn outn 0 10k
cjp outp 0 2p
cjn outn 0 2p
vinjp outp drainp dc 0 ac {inject_v}
vinjn outn drainn dc 0 ac {inject_v}
iinjp 0 outp dc 0 ac {inject_i}
iinjn 0 outn dc 0 ac {inject_i}
rsp outp sensep {join}
rsn outn sensen {join}
chp sensep 0 {hold}
chn sensen 0 {hold}
esense sense 0 value={(v(sensep) + v(sensen)) / 2}
ejoin joincm 0 value={(v(outp) + v(outn)) / 2}
gfirst 0 first sense 0 1m
rfirst first 0 200k
cfirst first 0 795.77p
efirst firstb 0 first 0 1
rsecond firstb second 1k
csecond second 0 530.52p
ginner inner 0 joincm 0 1m
rinner inner 0 6k
cinner inner 0 132.63n
gnegp drainp 0 second 0 0.1m
gnegn drainn 0 second 0 0.1m
gposp drainp 0 inner 0 0.1m
gposn drainn 0 inner 0 0.1m
.control
set wr_singlescale
alterparam inject_v = 1
reset
ac dec 20 10 100meg
let tv = -(v(drainp) + v(drainn)) / (v(outp) + v(outn))
wrdata tv_0.txt tv
destroy all
alterparam inject_v = 0
alterparam inject_i = 1
reset
ac dec 20 10 100meg
let ti = (i(vinjp) + i(vinjn)) / (2 - i(vinjp) - i(vinjn))
wrdata ti_0.txt ti
destroy all
alterparam inject_i = 0
alterparam join = 1g
alterparam hold = 1k
alterparam inject_v = 1
reset
ac dec 20 10 100meg
let tv = -(v(drainp) + v(drainn)) / (v(outp) + v(outn))
wrdata tv_1.txt tv
destroy all
alterparam inject_v = 0
alterparam inject_i = 1
reset
ac dec 20 10 100meg
let ti = (i(vinjp) + i(vinjn)) / (2 - i(vinjp) - i(vinjn))
wrdata ti_1.txt ti
destroy all
alterparam inject_i = 0
.endc
.end
}

proc run_deck {folder text} {
    file mkdir $folder
    set channel [open [file join $folder run.sp] w]
    puts $channel $text
    close $channel
    exec sh -c "cd '$folder' && ngspice -b run.sp > run.log 2>&1"
}

proc cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set size [expr {$br * $br + $bi * $bi}]
    list [expr {($ar * $br + $ai * $bi) / $size}] [expr {($ai * $br - $ar * $bi) / $size}]
}

# Exact loop gain at f: the drain current of both paths over the admittance of
# the joined node, with the sense held when held is 1.
proc expected {f held} {
    global gm rside cdrain cjoin pi
    set w [expr {2 * $pi * $f}]
    set first [cdiv {200.0 0.0} [list [expr {1.0 - ($w / (2 * $pi * 1e3)) * ($w / (2 * $pi * 3e5))}] \
        [expr {$w / (2 * $pi * 1e3) + $w / (2 * $pi * 3e5)}]]]
    if {$held} {set first {0.0 0.0}}
    set inner [cdiv {6.0 0.0} [list 1.0 [expr {$w / (2 * $pi * 200.0)}]]]
    set node [list [expr {2.0 / $rside}] [expr {$w * ($cdrain + $cjoin)}]]
    set net [list [expr {$gm * ([lindex $first 0] - [lindex $inner 0])}] [expr {$gm * ([lindex $first 1] - [lindex $inner 1])}]]
    return [cdiv $net $node]
}

set folder [file join $root build tests loop_injection]
run_deck $folder $deck
set loop [mongmrc::double_injection [mongmrc::read_columns [file join $folder tv_0.txt] 3] \
    [mongmrc::read_columns [file join $folder ti_0.txt] 3]]
set held [mongmrc::double_injection [mongmrc::read_columns [file join $folder tv_1.txt] 3] \
    [mongmrc::read_columns [file join $folder ti_1.txt] 3]]

proc worst_error {rows held} {
    set worst 0.0
    foreach row $rows {
        lassign $row f re im
        lassign [expected $f $held] er ei
        set worst [expr {max($worst, hypot($re - $er, $im - $ei) / hypot($er, $ei))}]
    }
    return $worst
}

test loop-response {the whole loop matches the known one within 0.5% at every frequency} -body {
    expr {[worst_error $loop 0] < 0.005}
} -result 1

test loop-dc {the whole loop reads 100 - 3 = 97 at 10 Hz} -body {
    expr {abs([lindex $loop 0 1] - 97.0) < 0.5}
} -result 1

test loop-margin {the margin matches the known loop within 0.5 deg} -body {
    set rows {}
    foreach row $loop {
        lassign [expected [lindex $row 0] 0] er ei
        lappend rows [list [lindex $row 0] $er $ei]
    }
    set known [dict get [mongmrc::loop_margin $rows] margin_deg]
    set read [dict get [mongmrc::loop_margin $loop] margin_deg]
    list [expr {abs($read - $known) < 0.5}] [expr {$known > 55 && $known < 80}]
} -result {1 1}

test loop-inner {with the sense held, the positive loop reads +3 and matches within 0.5%} -body {
    list [expr {abs(-[lindex $held 0 1] - 3.0) < 0.03}] [expr {[worst_error $held 1] < 0.005}]
} -result {1 1}

test loop-one-injection {either injection alone is off by more than 30% at 10 Hz} -body {
    set tv [lindex [mongmrc::read_columns [file join $folder tv_0.txt] 3] 0 1]
    set ti [lindex [mongmrc::read_columns [file join $folder ti_0.txt] 3] 0 1]
    list [expr {abs($tv / 97.0 - 1) > 0.3}] [expr {abs($ti / 97.0 - 1) > 0.3}]
} -result {1 1}

test loop-missing {a missing current-injection file fails} -body {
    mongmrc::double_injection [mongmrc::read_columns [file join $folder tv_0.txt] 3] \
        [mongmrc::read_columns [file join $folder no_such_file.txt] 3]
} -returnCodes error -match glob -result {missing data file*}

test loop-garbled {injections on different frequencies fail} -body {
    set tv [mongmrc::read_columns [file join $folder tv_0.txt] 3]
    mongmrc::double_injection [lrange $tv 1 end] [lrange $tv 0 end-1]
} -returnCodes error -match glob -result {*different frequencies*}

test loop-right-half-plane {a loop gain with a right-half-plane pole is refused} -body {
    set rows {}
    foreach f {10 100 1e3 1e4 1e5 1e6 1e7} {
        set x [expr {$f / 5e3}]
        lappend rows [list $f [expr {100.0 / (1 + $x * $x)}] [expr {100.0 * $x / (1 + $x * $x)}]]
    }
    mongmrc::loop_margin $rows
} -returnCodes error -match glob -result {*right-half-plane*}

cleanupTests
