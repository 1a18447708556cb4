# lna_rf: the current-reused core with its source follower, drawn with the kit's generators.
# make layout runs it in batch Magic from the project root and writes build/layout/lna_rf.gds.
# Coordinates are in um; Mp sits at the origin. The inductors stay outside the cell.

proc fail {msg} {
    puts stderr "lna_rf.tcl: $msg"
    exit 1
}

# HELPERS
# A box snapped to the 5 nm grid
proc snapbox {x1 y1 x2 y2} {
    set b {}
    foreach v [list $x1 $y1 $x2 $y2] {lappend b [format %.3fum [expr {round($v*200.0)/200.0}]]}
    box values {*}$b
}

proc rect {layer x1 y1 x2 y2} {
    if {[tech layers $layer] eq ""} {error "the technology has no layer $layer"}
    if {$x2 <= $x1 || $y2 <= $y1} {error "empty $layer rectangle at $x1 $y1"}
    snapbox $x1 $y1 $x2 $y2
    paint $layer
}

# Vias by the kit's generators: 1 to 4 are Via1 to Via4, 5 TopVia1, 6 TopVia2
proc via {n x1 y1 x2 y2} {
    set min [lindex {0 0.2 0.2 0.2 0.2 0.62 1.9} $n]
    if {[info commands sg13g2::via${n}_draw] eq ""} {error "the kit has no via$n generator"}
    if {$x2 - $x1 < $min - 1e-6 || $y2 - $y1 < $min - 1e-6} {error "via$n at $x1 $y1 is under $min um"}
    snapbox $x1 $y1 $x2 $y2
    # the kit's via generators read the box in internal units
    units internal
    sg13g2::via${n}_draw
    units microns
}

# Vias from metal a up to metal b on one box
proc stack {a b x1 y1 x2 y2} {
    for {set n $a} {$n < $b} {incr n} {via $n $x1 $y1 $x2 $y2}
}

# A port: the shape is drawn in the top cell, then labelled
proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    select area label
    port make
    select clear
}

# A kit generator placed with its origin at (x, y), or for a MOS the centre of its diffusion,
# which the generator moves off the origin when the poly contacts are on one side only.
# rot 90 only for a cell symmetric about its origin. The generator's own check may quietly
# change a parameter: that is an error here.
proc dev {name device x y rot args} {
    if {[info commands sg13g2::${device}_draw] eq ""} {error "the kit has no generator $device"}
    set asked [dict create {*}$args]
    set checked [sg13g2::${device}_check [magic::gencell_defaults $device sg13g2 $asked]]
    dict for {key value} $asked {
        if {[dict get $checked $key] != $value} {
            error "$device $name: the generator changed $key from $value to [dict get $checked $key]"
        }
    }
    box values 0 0 0 0
    magic::gencell sg13g2::$device $name {*}$args
    set cell [instance list celldef $name]
    if {$cell eq ""} {error "the generator drew no $device for $name"}
    load $cell
    select top cell
    lassign [box values] x1 y1 x2 y2
    set dx 0.0
    set dy 0.0
    if {[string match sg13_* $device]} {
        select area pdiff,ndiff,pdc,ndc,pfet,nfet
        lassign [select bbox] d1 e1 d2 e2
        set dx [expr {($d1 + $d2)/2.0}]
        set dy [expr {($e1 + $e2)/2.0}]
    }
    load lna_rf
    if {$x2 - $x1 <= 0 || $y2 - $y1 <= 0} {error "$device $name is empty"}
    select cell $name
    if {$rot != 0} {
        if {abs($x1 + $x2) > 0.01 || abs($y1 + $y2) > 0.01} {error "$name is not symmetric, so not rotated"}
        rotate $rot
        select cell $name
        lassign [box values] u1 v1 u2 v2
        set x1 [expr {-($u2 - $u1)/2.0}]
        set y1 [expr {-($v2 - $v1)/2.0}]
    }
    move to [expr {$x + $x1 - $dx}] [expr {$y + $y1 - $dy}]
    select clear
}

# FINGERS of a generated MOS at (x, y): strip k is 0 .. nf, gate k is 0 .. nf-1.
# The generator makes the even strips drains and the odd ones sources.
proc strip_x {x nf p k} {expr {$x + ($k - $nf/2.0)*$p}}
proc gate_x {x nf p k} {expr {$x + ($k + 0.5 - $nf/2.0)*$p}}
proc strips {first last} {
    set ks {}
    for {set k $first} {$k <= $last} {incr k 2} {lappend ks $k}
    return $ks
}

# Via1 box that the generator draws on a strip for coverage cov: "+" at the bottom end, "-" at
# the top
proc cutbox {y w cov} {
    set cvw [expr {$w - 0.15}]
    set ch [expr {abs($cov)/100.0*$cvw}]
    if {[string index $cov 0] eq "+"} {
        set lo [expr {$y - ($cvw - 0.2)/2.0}]
        return [list $lo [expr {$lo + $ch}]]
    }
    set hi [expr {$y + ($cvw - 0.2)/2.0}]
    return [list [expr {$hi - $ch}] $hi]
}

# Metal2 landing 0.3 um wide over the short via row of a 1 um finger, lengthened away from the
# strip's other end to meet the Metal2 area rule (M2.d)
proc landing {sx lo hi cov} {
    set a [expr {$lo - 0.045}]
    set b [expr {$hi + 0.045}]
    if {[string index $cov 0] eq "+"} {set a [expr {$b - 0.5}]} else {set b [expr {$a + 0.5}]}
    rect m2 [expr {$sx - 0.15}] [expr {min($a, $lo - 0.045)}] [expr {$sx + 0.15}] [expr {max($b, $hi + 0.045)}]
}

# Gate strap (Metal1) over the active fingers 1 .. nf-2 on the side (1 top, -1 bottom) that has
# the poly contacts; each end dummy's gate tied to its outer strip, so the dummy is shorted
proc gates {x y w nf p side} {
    set s1 [expr {[gate_x $x $nf $p 1] - 0.13}]
    set s2 [expr {[gate_x $x $nf $p [expr {$nf - 2}]] + 0.13}]
    set d1 [expr {[gate_x $x $nf $p 0] + 0.13}]
    set d2 [expr {[gate_x $x $nf $p [expr {$nf - 1}]] - 0.13}]
    set o1 [expr {[strip_x $x $nf $p 0] - 0.13}]
    set o2 [expr {[strip_x $x $nf $p $nf] + 0.13}]
    set a [expr {$y + $side*($w/2.0 + 0.14)}]
    set b [expr {$y + $side*($w/2.0 + 0.40)}]
    set c [expr {$y + $side*($w/2.0 + 0.30)}]
    set e [expr {$y + $side*($w/2.0 - 0.10)}]
    rect m1 $s1 [expr {min($a, $b)}] $s2 [expr {max($a, $b)}]
    rect m1 $o1 [expr {min($a, $c)}] $d1 [expr {max($a, $c)}]
    rect m1 $d2 [expr {min($a, $c)}] $o2 [expr {max($a, $c)}]
    rect m1 $o1 [expr {min($e, $c)}] [expr {$o1 + 0.26}] [expr {max($e, $c)}]
    rect m1 [expr {$o2 - 0.26}] [expr {min($e, $c)}] $o2 [expr {max($e, $c)}]
}

# Metal2 of the strips ks carried on from their via row to y2
proc stubs {x y w nf p ks cov y2} {
    lassign [cutbox $y $w $cov] lo hi
    set from [expr {($lo + $hi)/2.0}]
    foreach k $ks {
        set sx [strip_x $x $nf $p $k]
        rect m2 [expr {$sx - 0.1}] [expr {min($from, $y2)}] [expr {$sx + 0.1}] [expr {max($from, $y2)}]
    }
}

# Via2 on the strips ks (coverage cov) up to a Metal3 plate across the device over their via
# rows; the outer strips (drains in the generator, coverage ecov) reach it by short Metal3 tabs.
# Returns the plate's lower and upper edge.
proc plate {x y w nf p ks cov ecov} {
    lassign [cutbox $y $w $cov] lo hi
    foreach k $ks {
        set sx [strip_x $x $nf $p $k]
        via 2 [expr {$sx - 0.1}] [expr {$lo + 0.005}] [expr {$sx + 0.1}] [expr {$hi - 0.005}]
        if {$w < 1.5} {landing $sx $lo $hi $cov}
    }
    set half [expr {$nf/2.0*$p + 0.15}]
    set y1 [expr {$lo - 0.045}]
    set y2 [expr {$hi + 0.045}]
    rect m3 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
    lassign [cutbox $y $w $ecov] elo ehi
    foreach k [list 0 $nf] {
        set sx [strip_x $x $nf $p $k]
        via 2 [expr {$sx - 0.1}] [expr {$elo + 0.005}] [expr {$sx + 0.1}] [expr {$ehi - 0.005}]
        if {$w < 1.5} {landing $sx $elo $ehi $ecov}
        rect m3 [expr {$sx - 0.15}] [expr {min($elo, $y1) - 0.045}] [expr {$sx + 0.15}] [expr {max($ehi, $y2) + 0.045}]
    }
    return [list $y1 $y2]
}

# Ring of substrate ties, or an N-well with its ring of well ties; the box is the contact centreline
proc ring {kind x1 y1 x2 y2} {
    snapbox $x1 $y1 $x2 $y2
    switch $kind {
        ptap {sg13g2::subconn_guard_draw}
        ntap {sg13g2::nwell_draw}
    }
}

if {[catch {

# PLACEMENT (um)
set ny 4.0         ;# Mn centre; Mp is at the origin
set p1 0.51        ;# finger pitch at l = 0.13 um
set p2 0.64        ;# finger pitch at l = 0.26 um
set cnx -7.9       ;# DC blocks: Ccn above the core, Ccp below
set cny 20.8
set cpy -16.8
set fx 37.0        ;# follower: Mf below, Ms above, fs between
set mfy 1.0
set msy 5.0

cellname create lna_rf
load lna_rf
box values 0 0 0 0

# CORE: Mp 80 fingers and Mn 32, each with a dummy finger at both ends. The outer strips are
# sources, so the drains (out) are the inner strips. Source and drain vias sit at opposite ends
# of the strips, so their Metal2 never runs side by side; the poly contacts are on the gate-feed
# side only.
dev mp sg13_lv_pmos 0 0 0 w 1 l 0.13 nf 82 m 1 conn_gates 0 viagate 0 guard 0 doports 0 \
    topc 0 botc 1 viasrc +30 viadrn -30
dev mn sg13_lv_nmos 0 $ny 0 w 1 l 0.13 nf 34 m 1 conn_gates 0 viagate 0 guard 0 doports 0 \
    topc 1 botc 0 viasrc -30 viadrn +30

# N-well and its well ties (vdd) around Mp; substrate ties around Mn and around the core
ring ntap -21.84 -2.4 21.84 1.2
ring ptap -9.6 [expr {$ny - 1.2}] 9.6 [expr {$ny + 2.4}]
ring ptap -23.4 -3.6 23.4 [expr {$ny + 3.2}]

# Gate straps: Mp fed from below, Mn from above
gates 0 0 1 82 $p1 -1
gates 0 $ny 1 34 $p1 1

# out: the drains of Mp (up) and Mn (down) meet on one Metal2 line each, Via2 to a Metal3 bus
stubs 0 0 1 82 $p1 [strips 2 80] -30 2.6
stubs 0 $ny 1 34 $p1 [strips 2 32] +30 1.6
foreach k [strips 2 80] {
    set sx [strip_x 0 82 $p1 $k]
    via 2 [expr {$sx - 0.1}] 1.7 [expr {$sx + 0.1}] 2.5
}
rect m3 -20.1 1.6 24.8 2.6
pin out m3 -4.0 1.6 4.0 2.6

# sp and sn: sources to a Metal3 plate over their via rows, and a Metal4 plate over the whole
# device, which lies two levels above the drains' Metal2
set bp [plate 0 0 1 82 $p1 [strips 1 81] +30 -30]
set bn [plate 0 $ny 1 34 $p1 [strips 1 33] -30 +30]
foreach {hx yc band} [list 21.06 0 $bp 8.82 $ny $bn] {
    lassign $band y1 y2
    for {set bx [expr {-$hx + 0.3}]} {$bx < $hx - 1.0} {set bx [expr {$bx + 1.5}]} {
        via 3 $bx [expr {$y1 + 0.03}] [expr {$bx + 0.9}] [expr {$y2 - 0.03}]
    }
    rect m4 [expr {-$hx}] [expr {$yc - 0.5}] $hx [expr {$yc + 0.5}]
}

# Gate feeds at the strap centres, Metal1 to TopMetal1
rect m1 -0.55 -1.05 0.55 -0.64
stack 1 6 -0.5 -2.0 0.5 -1.0
rect m1 -0.55 [expr {$ny + 0.64}] 0.55 [expr {$ny + 1.05}]
stack 1 6 -0.5 [expr {$ny + 1.0}] 0.5 [expr {$ny + 2.0}]

# DC BLOCKS AND GATE-SOURCE CAPACITORS (top plate first)
dev ccn cap_cmim $cnx $cny 0 w 27 l 27 doports 0
dev ccp cap_cmim $cnx $cpy 0 w 27 l 27 doports 0
dev can cap_cmim 13.6 [expr {$cny - 7.5}] 0 w 12 l 12 doports 0
dev cap cap_cmim 13.4 -9.05 0 w 11.5 l 11.5 doports 0

# gn: Mn gate feed, Ccn and Can top plates; gp likewise below
rect m6 -1.0 [expr {$ny + 1.5}] 1.0 [expr {$cny - 12.8}]
rect m6 5.0 [expr {$cny - 11.0}] 8.2 [expr {$cny - 3.0}]
rect m6 -1.0 [expr {$cpy + 12.8}] 1.0 -1.5
rect m6 5.0 -13.0 8.2 -5.0

# sn: Mn source plate to the Can bottom plate and to the sn port at the left
lassign $bn y1 y2
rect m4 8.82 $y1 14.0 $y2
rect m4 11.0 $y1 14.0 [expr {$cny - 14.2}]
rect m5 11.0 [expr {$cny - 15.0}] 14.0 [expr {$cny - 13.5}]
via 4 11.2 [expr {$cny - 14.8}] 13.8 [expr {$cny - 14.3}]
rect m4 -17.5 [expr {$y2 - 0.8}] -8.82 $y2
via 4 -17.0 [expr {$y2 - 0.7}] -15.0 [expr {$y2 - 0.1}]
rect m5 -17.5 [expr {$ny - 0.8}] -14.5 [expr {$ny + 1.0}]
via 5 -17.0 [expr {$ny - 0.7}] -15.0 [expr {$ny + 0.9}]
pin sn m6 -18.0 [expr {$ny - 0.9}] -14.0 [expr {$ny + 1.4}]

# sp: Mp source plate to the Cap bottom plate and to the sp port at the left
lassign $bp y1 y2
rect m4 11.0 -2.6 14.0 $y2
rect m5 11.0 -2.7 14.0 -1.6
via 4 11.2 -2.5 13.8 -1.9
via 4 -17.0 [expr {$y1 + 0.03}] -15.0 [expr {$y2 - 0.03}]
rect m5 -17.5 -1.5 -14.5 0.7
via 5 -17.0 -1.4 -15.0 0.6
pin sp m6 -18.0 -1.6 -14.0 0.8

# g: Ccn and Ccp bottom plates joined on TopMetal2
foreach yc [list $cny $cpy] {
    rect m5 -27.2 [expr {$yc - 1.3}] -22.0 [expr {$yc + 1.3}]
    via 5 -27.0 [expr {$yc - 1.0}] -24.0 [expr {$yc + 1.0}]
    rect m6 -27.5 [expr {$yc - 1.6}] -23.5 [expr {$yc + 1.6}]
    via 6 -26.5 [expr {$yc - 1.0}] -24.5 [expr {$yc + 1.0}]
}
rect m7 -27.0 [expr {$cpy - 1.6}] -24.0 [expr {$cny + 1.6}]
pin g m7 -27.0 -1.5 -24.0 1.5

# BIAS RESISTORS: Rbn above Ccn, Rbp below Ccp; gate end at the right, bias pin at the left
set rny [expr {$cny + 16.4}]
set rpy -33.0
dev rbn rppd -1.0 $rny 90 w 0.5 l 40 bar 0 guard 0 doports 0
dev rbp rppd -1.0 $rpy 90 w 0.5 l 40 bar 0 guard 0 doports 0
foreach {yc tm1} [list $rny [expr {$cny - 2.2}] $rpy -14.1] {
    rect m2 19.0 [expr {$yc - 0.3}] 20.9 [expr {$yc + 0.3}]
    stack 2 6 19.8 [expr {$yc - 0.5}] 20.8 [expr {$yc + 0.5}]
    rect m6 16.0 [expr {$yc - 0.82}] 21.12 [expr {$yc + 0.82}]
    rect m6 16.0 [expr {min($yc, $tm1)}] 18.5 [expr {max($yc, $tm1)}]
}
pin vbn m2 -21.9 [expr {$rny - 0.3}] -21.0 [expr {$rny + 0.3}]
pin vbp m2 -21.9 [expr {$rpy - 0.3}] -21.0 [expr {$rpy + 0.3}]

# OUT TO TopMetal1: up the core's right edge to Crl, then on to Cin
rect m3 22.4 1.1 24.8 3.5
stack 3 6 22.6 1.3 24.6 3.3
rect m6 22.28 0.98 24.92 18.0
rect m6 22.28 16.3 27.0 18.0
dev crl cap_cmim 36.0 26.1 0 w 20 l 20 doports 0
dev cin cap_cmim 62.0 9.7 0 w 24 l 24 doports 0
rect m6 45.0 17.0 51.0 21.0

# RL: Crl bottom plate (rl) to vss, under the out riser
dev rl rppd 23.6 26.1 0 w 2 l 20 bar 0 guard 0 doports 0
rect m5 24.2 35.5 25.6 37.0
stack 2 5 24.3 35.7 25.3 36.7
rect m2 22.6 35.7 25.3 36.7
rect m2 23.2 4.2 24.0 16.0

# SUPPLIES: vdd from the Mp well ring, vss from the Mn ring, to the follower beside the core
rect m1 21.5 -2.75 22.2 -2.05
via 1 21.6 -2.65 22.1 -2.15
pin vdd m2 21.5 -3.1 27.9 -2.3
rect m1 9.3 4.2 9.9 5.0
via 1 9.4 4.3 9.8 4.9
pin vss m2 9.4 4.2 26.3 5.0

# FOLLOWER: Mf 32 fingers, Ms 16, each with its end dummies; fs on the inner strips of both
dev mf sg13_lv_nmos $fx $mfy 0 w 2 l 0.13 nf 34 m 1 conn_gates 0 viagate 0 guard 0 doports 0 \
    topc 0 botc 1 viasrc +40 viadrn -40
dev ms sg13_lv_nmos $fx $msy 0 w 2 l 0.26 nf 18 m 1 conn_gates 0 viagate 0 guard 0 doports 0 \
    topc 1 botc 0 viasrc -40 viadrn +40
ring ptap 26.0 [expr {$mfy - 2.9}] 48.0 [expr {$msy + 2.9}]
gates $fx $mfy 2 34 $p1 -1
gates $fx $msy 2 18 $p2 1
rect m1 25.7 4.2 26.3 5.0
via 1 25.8 4.3 26.2 4.9

# fs bus between the Mf sources (up) and the Ms drains (down), each on the even strips
set fsy [expr {($mfy + $msy)/2.0}]
stubs $fx $mfy 2 34 $p1 [strips 2 32] -40 [expr {$fsy - 0.12}]
stubs $fx $msy 2 18 $p2 [strips 2 16] +40 [expr {$fsy + 0.12}]
foreach k [strips 2 32] {
    set sx [strip_x $fx 34 $p1 $k]
    via 2 [expr {$sx - 0.1}] [expr {$fsy - 0.55}] [expr {$sx + 0.1}] [expr {$fsy - 0.17}]
}
foreach k [strips 2 16] {
    set sx [strip_x $fx 18 $p2 $k]
    via 2 [expr {$sx - 0.1}] [expr {$fsy + 0.17}] [expr {$sx + 0.1}] [expr {$fsy + 0.55}]
}
rect m3 28.0 [expr {$fsy - 0.6}] 46.0 [expr {$fsy + 0.6}]

# vdd on the Mf drain plate, vss on the Ms source plate
lassign [plate $fx $mfy 2 34 $p1 [strips 1 33] +40 -40] y1 y2
rect m3 27.1 $y1 28.4 $y2
via 2 27.2 [expr {$y1 + 0.05}] 27.8 [expr {$y2 - 0.05}]
rect m2 27.1 -3.1 27.9 $y2
lassign [plate $fx $msy 2 18 $p2 [strips 1 17] -40 +40] y1 y2
rect m3 [expr {$fx + 5.9}] $y1 47.1 $y2
rect m1 46.5 [expr {$y1 - 0.1}] 48.2 [expr {$y2 + 0.1}]
via 1 46.6 $y1 47.0 $y2
via 2 46.6 $y1 47.0 $y2

# fg: Cin bottom plate to the Mf gate feed (from below) and to Rbf at Cin's far side
rect m1 [expr {$fx - 0.55}] [expr {$mfy - 1.55}] [expr {$fx + 0.55}] [expr {$mfy - 1.14}]
stack 1 5 [expr {$fx - 0.5}] [expr {$mfy - 2.5}] [expr {$fx + 0.5}] [expr {$mfy - 1.5}]
rect m5 [expr {$fx - 0.5}] [expr {$mfy - 2.5}] 49.8 [expr {$mfy - 1.5}]
dev rbf rppd 76.0 1.5 0 w 0.5 l 40 bar 0 guard 0 doports 0
rect m5 74.4 21.24 76.5 22.24
stack 2 5 75.5 21.24 76.5 22.24
pin vbf m2 75.7 -19.1 76.3 -18.4

# vbs: Ms gate feed from above
rect m1 [expr {$fx - 0.45}] [expr {$msy + 1.14}] [expr {$fx + 0.45}] [expr {$msy + 1.65}]
via 1 [expr {$fx - 0.4}] [expr {$msy + 1.5}] [expr {$fx + 0.4}] [expr {$msy + 2.3}]
pin vbs m2 [expr {$fx - 0.4}] [expr {$msy + 1.5}] [expr {$fx + 0.4}] [expr {$msy + 4.0}]

# fs to TopMetal1 and Cout below; rfout on TopMetal2
stack 3 6 29.0 [expr {$fsy - 1.2}] 31.0 [expr {$fsy + 0.8}]
# The generator stops at 30 um; the kit's rules allow a MIM up to 5625 um2 (MIM.g).
dev cout cap_cmim 41.0 -22.1 0 w 36 l 36 wmax 36 lmax 36 doports 0
rect m6 28.68 -5.0 31.32 [expr {$fsy + 1.12}]
rect m5 59.6 -24.0 65.0 -20.0
via 5 61.2 -23.5 64.4 -20.5
via 6 61.8 -23.0 63.8 -21.0
pin rfout m7 61.3 -23.5 64.3 -20.5

# OUTPUT
select top cell
gds write build/layout/lna_rf.gds

} err]} {fail $err}
quit -noprompt
