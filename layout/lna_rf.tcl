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

# Vias by the kit's generators: 1 to 4 are Via1 to Via4, 5 TopVia1, 6 TopVia2.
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

# A kit generator placed with its centre at (x, y), rotated by rot degrees.
# The generator's own check may quietly change a parameter: that is an error here.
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
    select cell $name
    if {$rot != 0} {rotate $rot; select cell $name}
    lassign [box values] x1 y1 x2 y2
    if {$x2 - $x1 <= 0 || $y2 - $y1 <= 0} {error "$device $name is empty"}
    move to [expr {$x - ($x2 - $x1)/2.0}] [expr {$y - ($y2 - $y1)/2.0}]
    select clear
}

# Finger geometry of a generated MOS at (x, y): strip k is 0 .. nf, gate k is 0 .. nf-1
proc strip_x {x nf p k} {expr {$x + ($k - $nf/2.0)*$p}}
proc gate_x {x nf p k} {expr {$x + ($k + 0.5 - $nf/2.0)*$p}}
proc strips {first last} {
    set ks {}
    for {set k $first} {$k <= $last} {incr k 2} {lappend ks $k}
    return $ks
}

# Gate straps (Metal1) over the active fingers 1 .. nf-2 at both ends of the fingers;
# each end dummy's gate tied by Metal1 to its outer strip, which is on the source net
proc gates {x y w nf p} {
    set s1 [expr {[gate_x $x $nf $p 1] - 0.13}]
    set s2 [expr {[gate_x $x $nf $p [expr {$nf - 2}]] + 0.13}]
    set d1 [expr {[gate_x $x $nf $p 0] + 0.13}]
    set d2 [expr {[gate_x $x $nf $p [expr {$nf - 1}]] - 0.13}]
    set o1 [expr {[strip_x $x $nf $p 0] - 0.15}]
    set o2 [expr {[strip_x $x $nf $p $nf] + 0.15}]
    foreach sign {1 -1} {
        set a [expr {$y + $sign*($w/2.0 + 0.14)}]
        set b [expr {$y + $sign*($w/2.0 + 0.40)}]
        set c [expr {$y + $sign*($w/2.0 + 0.30)}]
        set e [expr {$y + $sign*($w/2.0 - 0.07)}]
        rect m1 $s1 [expr {min($a, $b)}] $s2 [expr {max($a, $b)}]
        rect m1 $o1 [expr {min($a, $c)}] $d1 [expr {max($a, $c)}]
        rect m1 $d2 [expr {min($a, $c)}] $o2 [expr {max($a, $c)}]
        rect m1 $o1 [expr {min($e, $c)}] [expr {$o1 + 0.3}] [expr {max($e, $c)}]
        rect m1 [expr {$o2 - 0.3}] [expr {min($e, $c)}] $o2 [expr {max($e, $c)}]
    }
}

# Metal2 of the strips ks carried on from the device edge to y2
proc stubs {x y w nf p ks y2} {
    set e [expr {$y2 > $y ? $y + $w/2.0 - 0.03 : $y - $w/2.0 + 0.03}]
    foreach k $ks {
        set sx [strip_x $x $nf $p $k]
        rect m2 [expr {$sx - 0.1}] [expr {min($e, $y2)}] [expr {$sx + 0.1}] [expr {max($e, $y2)}]
    }
}

# Via2 on the strips ks up to a Metal3 plate over the device
proc plate {x y w nf p ks} {
    foreach k $ks {
        set sx [strip_x $x $nf $p $k]
        via 2 [expr {$sx - 0.1}] [expr {$y - $w/2.0 + 0.14}] [expr {$sx + 0.1}] [expr {$y + $w/2.0 - 0.14}]
    }
    set half [expr {$nf/2.0*$p + 0.15}]
    rect m3 [expr {$x - $half}] [expr {$y - $w/2.0 + 0.05}] [expr {$x + $half}] [expr {$y + $w/2.0 - 0.05}]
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
set ny 4.6         ;# Mn centre; Mp is at the origin
set p1 0.51        ;# finger pitch at l = 0.13 um
set p2 0.64        ;# finger pitch at l = 0.26 um
set cnx -7.9       ;# DC blocks Ccn above the core, Ccp below
set cny 21.4
set cpy -16.8
set fx 63.0        ;# follower: Mf below, Ms above, fs between
set mfy 1.0
set msy 6.6

cellname create lna_rf
load lna_rf
box values 0 0 0 0

# CORE: Mp 80 fingers and Mn 32 fingers, each with one dummy finger at each end.
# Outer strips are sources, so the drains (out) are the inner strips.
dev mp sg13_lv_pmos 0 0 0 w 1 l 0.13 nf 82 m 1 conn_gates 0 viagate 0 guard 0 doports 0
dev mn sg13_lv_nmos 0 $ny 0 w 1 l 0.13 nf 34 m 1 conn_gates 0 viagate 0 guard 0 doports 0

# N-well with its ring of well ties (vdd) around Mp, substrate ties around Mn and around the core
ring ntap -21.84 -2.4 21.84 1.3
ring ptap -9.6 [expr {$ny - 1.3}] 9.6 [expr {$ny + 2.4}]
ring ptap -23.4 -3.6 23.4 [expr {$ny + 3.2}]

# Gates strapped at both finger ends; dummies to vdd (Mp) and vss (Mn)
gates 0 0 1 82 $p1
gates 0 $ny 1 34 $p1

# Drains up (Mp) and down (Mn) into the out bus, Metal2 and Metal3
stubs 0 0 1 82 $p1 [strips 2 80] 1.2
stubs 0 $ny 1 34 $p1 [strips 2 32] 3.4
rect m2 -20.1 1.1 24.6 3.5
for {set bx -20.0} {$bx < 24.0} {set bx [expr {$bx + 2.2}]} {
    via 2 $bx 1.25 [expr {$bx + 1.6}] 3.35
}
rect m3 -20.1 1.1 24.6 3.5
pin out m3 -4.0 1.1 4.0 3.5

# Sources to Metal3 and Metal4 plates over each device: sp and sn
plate 0 0 1 82 $p1 [concat 0 [strips 1 81] 82]
plate 0 $ny 1 34 $p1 [concat 0 [strips 1 33] 34]
foreach {hx yc} [list 21.06 0 8.82 $ny] {
    for {set bx [expr {-$hx + 0.3}]} {$bx < $hx - 1.0} {set bx [expr {$bx + 1.5}]} {
        via 3 $bx [expr {$yc - 0.3}] [expr {$bx + 0.9}] [expr {$yc + 0.3}]
    }
    rect m4 [expr {-$hx}] [expr {$yc - 0.45}] $hx [expr {$yc + 0.45}]
}

# Gate feeds at the centre of the straps: Mp from below, Mn from above, Metal1 to TopMetal1
rect m1 -0.55 -1.05 0.55 -0.64
stack 1 6 -0.5 -2.0 0.5 -1.0
rect m1 -0.55 [expr {$ny + 0.64}] 0.55 [expr {$ny + 1.05}]
stack 1 6 -0.5 [expr {$ny + 1.0}] 0.5 [expr {$ny + 2.0}]

# DC BLOCKS AND GATE-SOURCE CAPACITORS (top plate first)
dev ccn cap_cmim $cnx $cny 0 w 27 l 27 doports 0
dev ccp cap_cmim $cnx $cpy 0 w 27 l 27 doports 0
dev can cap_cmim 13.6 13.9 0 w 12 l 12 doports 0
dev cap cap_cmim 13.4 -9.05 0 w 11.5 l 11.5 doports 0

# gn: Mn gate feed, Ccn and Can top plates; gp likewise below
rect m6 -1.0 [expr {$ny + 1.5}] 1.0 [expr {$cny - 12.8}]
rect m6 5.0 10.0 8.2 18.0
rect m6 -1.0 [expr {$cpy + 12.8}] 1.0 -1.5
rect m6 5.0 -13.0 8.2 -5.0

# sn: Mn source plate to the Can bottom plate and the sn port
rect m4 8.82 [expr {$ny - 0.45}] 14.0 [expr {$ny + 0.45}]
rect m4 11.0 [expr {$ny - 0.45}] 14.0 7.0
rect m5 11.0 6.2 14.0 7.3
via 4 11.2 6.3 13.8 6.9
rect m5 20.2 8.0 23.5 10.5
via 5 21.5 8.3 23.0 9.8
pin sn m6 21.18 7.98 23.32 10.12

# sp: Mp source plate to the Cap bottom plate and the sp port
rect m4 11.0 -2.6 14.0 0.45
rect m5 11.0 -2.7 14.0 -1.6
via 4 11.2 -2.5 13.8 -1.9
rect m5 19.75 -11.0 23.5 -8.5
via 5 21.5 -10.6 23.0 -9.1
pin sp m6 21.18 -10.92 23.32 -8.78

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
dev rbn rppd -1.0 37.8 90 w 0.5 l 40 bar 0 guard 0 doports 0
dev rbp rppd -1.0 -33.0 90 w 0.5 l 40 bar 0 guard 0 doports 0
foreach {yc tm1} [list 37.8 19.2 -33.0 -14.1] {
    rect m2 19.0 [expr {$yc - 0.3}] 20.9 [expr {$yc + 0.3}]
    stack 2 6 19.8 [expr {$yc - 0.5}] 20.8 [expr {$yc + 0.5}]
    rect m6 16.0 [expr {$yc - 0.82}] 21.12 [expr {$yc + 0.82}]
    rect m6 16.0 [expr {min($yc, $tm1)}] 18.5 [expr {max($yc, $tm1)}]
}
pin vbn m2 -21.9 37.5 -21.0 38.1
pin vbp m2 -21.9 -33.3 -21.0 -32.7

# SUPPLIES: vdd from the Mp well ring, vss from the Mn ring, out to the follower
rect m1 21.5 -2.75 22.2 -2.05
via 1 21.6 -2.65 22.1 -2.15
pin vdd m2 21.5 -3.1 53.5 -2.3
rect m1 9.3 4.2 9.9 5.0
via 1 9.4 4.3 9.8 4.9
pin vss m2 9.4 4.2 52.0 5.0

# OUT TO TopMetal1, Crl and Cin
stack 3 6 22.6 1.3 24.6 3.3
rect m6 24.0 0.98 26.8 3.62
dev cin cap_cmim 38.0 2.3 0 w 24 l 24 doports 0
dev crl cap_cmim 36.0 26.1 0 w 20 l 20 doports 0
rect m6 30.0 13.6 42.0 16.8

# RL from the Crl bottom plate (rl) to vss at the follower ring
dev rl rppd 51.6 26.1 0 w 2 l 20 bar 0 guard 0 doports 0
rect m5 46.6 34.0 48.5 36.0
stack 2 5 47.0 34.5 48.0 35.5
rect m2 47.0 34.5 52.5 36.6
rect m2 50.7 [expr {$msy + 2.6}] 52.5 16.0
rect m1 51.3 [expr {$msy + 2.6}] 51.9 [expr {$msy + 3.2}]
via 1 51.35 [expr {$msy + 2.65}] 51.85 [expr {$msy + 3.15}]

# FOLLOWER: Mf 32 fingers, Ms 16 fingers, each with dummies; fs on the inner strips
dev mf sg13_lv_nmos $fx $mfy 0 w 2 l 0.13 nf 34 m 1 conn_gates 0 viagate 0 guard 0 doports 0
dev ms sg13_lv_nmos $fx $msy 0 w 2 l 0.26 nf 18 m 1 conn_gates 0 viagate 0 guard 0 doports 0
ring ptap 51.6 [expr {$mfy - 2.9}] 73.6 [expr {$msy + 2.9}]
gates $fx $mfy 2 34 $p1
gates $fx $msy 2 18 $p2

# fs bus between Mf sources and Ms drains
set fs1 [expr {$mfy + 1.57}]
set fs2 [expr {$msy - 1.57}]
stubs $fx $mfy 2 34 $p1 [strips 2 32] [expr {$fs1 + 0.1}]
stubs $fx $msy 2 18 $p2 [strips 2 16] [expr {$fs2 - 0.1}]
rect m2 55.2 $fs1 70.8 $fs2
for {set bx 55.4} {$bx < 70.0} {set bx [expr {$bx + 2.2}]} {
    via 2 $bx [expr {$fs1 + 0.15}] [expr {$bx + 1.6}] [expr {$fs2 - 0.15}]
}
rect m3 55.2 $fs1 70.8 $fs2

# vdd on the Mf drain plate, vss on the Ms source plate, vss bar into the ring
plate $fx $mfy 2 34 $p1 [concat 0 [strips 1 33] 34]
plate $fx $msy 2 18 $p2 [concat 0 [strips 1 17] 18]
rect m3 52.7 [expr {$mfy - 0.95}] 54.3 [expr {$mfy + 0.95}]
via 2 52.8 [expr {$mfy - 0.8}] 53.4 [expr {$mfy + 0.8}]
rect m2 52.7 -3.1 53.5 [expr {$mfy + 0.9}]
rect m1 51.3 4.2 51.9 5.0
via 1 51.4 4.3 51.8 4.9
rect m3 68.9 [expr {$msy - 0.95}] 73.0 [expr {$msy + 0.95}]
rect m1 71.9 [expr {$msy - 0.9}] 73.9 [expr {$msy + 0.9}]
via 1 72.1 [expr {$msy - 0.7}] 72.8 [expr {$msy + 0.7}]
via 2 72.1 [expr {$msy - 0.7}] 72.8 [expr {$msy + 0.7}]

# fg: Cin bottom plate to the Mf gate feed (from below) and to Rbf
rect m1 [expr {$fx - 0.55}] [expr {$mfy - 1.55}] [expr {$fx + 0.55}] [expr {$mfy - 1.14}]
stack 1 5 [expr {$fx - 0.5}] [expr {$mfy - 2.5}] [expr {$fx + 0.5}] [expr {$mfy - 1.5}]
rect m5 50.0 [expr {$mfy - 2.5}] [expr {$fx + 0.5}] [expr {$mfy - 1.5}]
dev rbf rppd 75.8 [expr {$mfy - 2.0 + 20.24}] 0 w 0.5 l 40 bar 0 guard 0 doports 0
rect m2 [expr {$fx - 0.5}] [expr {$mfy - 2.3}] 76.0 [expr {$mfy - 1.7}]
pin vbf m2 75.5 [expr {$mfy + 38.1}] 76.1 [expr {$mfy + 38.8}]

# vbs: Ms gate feed from above
rect m1 [expr {$fx - 0.45}] [expr {$msy + 1.14}] [expr {$fx + 0.45}] [expr {$msy + 1.65}]
via 1 [expr {$fx - 0.4}] [expr {$msy + 1.5}] [expr {$fx + 0.4}] [expr {$msy + 2.3}]
pin vbs m2 [expr {$fx - 0.4}] [expr {$msy + 1.5}] [expr {$fx + 0.4}] [expr {$msy + 4.0}]

# fs to TopMetal1 and Cout; rfout on TopMetal2
stack 3 6 56.0 [expr {$fs1 + 0.2}] 58.0 [expr {$fs1 + 2.2}]
# The generator stops at 30 um; the kit's rules allow a MIM up to 5625 um2 (MIM.g).
dev cout cap_cmim 44.5 -29.5 0 w 36 l 36 wmax 36 lmax 36 doports 0
rect m6 55.68 -12.0 58.32 4.0
rect m5 63.1 -31.5 68.5 -27.5
via 5 64.7 -31.0 67.9 -28.0
via 6 65.3 -30.5 67.3 -28.5
pin rfout m7 64.8 -31.0 67.8 -28.0

# OUTPUT
select top cell
gds write build/layout/lna_rf.gds

} err]} {fail $err}
quit -noprompt
