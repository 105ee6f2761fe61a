# tripler and lo_amp, each its own cell, written to build/layout
crashbackups stop
drc off
gds readonly true
gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds

# sizes (um), as in the schematics
set size {
    tripler.dc_block 25.8  tripler.load_tune 4.1  tripler.tail_tune 8  tripler.decoupling 36
    tripler.termination {4 0.6}  tripler.tail {4 2.6}
    tripler.replica {1 3.6}  tripler.mirror {1 3.6}  tripler.shift {1 25}  tripler.feed {1 3.7}
    lo_amp.coupling 16.3  lo_amp.tank_tune 4.55  lo_amp.decoupling 26
    lo_amp.base_feed {1 7.5}  lo_amp.tail {8 1.1}
    lo_amp.replica {1 3.6}  lo_amp.mirror {1 3.6}  lo_amp.shift {1 3.0}  lo_amp.feed {1 8.3}
}

# npn13G2 cells abut at their own width
set pitch 6.7

# drawing helpers

proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1,$x2)}]um [expr {min($y1,$y2)}]um [expr {max($x1,$x2)}]um [expr {max($y1,$y2)}]um
    paint $layer
}

proc square {layer x y side} {
    set h [expr {$side / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc hbar {layer x1 x2 y {width 1.0}} {
    set h [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
}

proc vbar {layer x y1 y2 {width 1.0}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}

# Vias are painted after all metal, since metal painted over a contact in Magic replaces it.
set vias {}
proc via {x y from to {cut 0.62}} {
    lappend ::vias [list $x $y $from $to $cut]
}

proc paint_vias {} {
    set metal {m1 m2 m3 m4 m5 m6 m7}
    set cuts {}
    foreach entry $::vias {
        lassign $entry x y from to cut
        for {set level $from} {$level < $to} {incr level} {
            switch $level {
                5 {set low 1.2; set high 2.0; set box 1.0}
                6 {set low 2.0; set high 2.0; set box 2.0}
                default {set low [expr {$cut + 0.28}]; set high $low; set box $cut}
            }
            square [lindex $metal [expr {$level - 1}]] $x $y $low
            square [lindex $metal $level] $x $y $high
            lappend cuts [list via$level $x $y $box]
        }
    }
    foreach entry $cuts {square {*}$entry}
    set ::vias {}
}

proc place {cell name x y {orient 0}} {
    box ${x}um ${y}um ${x}um ${y}um
    getcell $cell $orient child 0 0 parent ${x}um ${y}um
    identify $name
}

proc npn {name x y {mirrored 0}} {
    place npn13G2 $name $x $y [expr {$mirrored ? "h" : 0}]
}

proc rppd {name x y dimensions {orient 0}} {
    lassign $dimensions w l
    place [magic::gencell_makecell sg13g2::rppd w $w l $l bar 0 guard 0] $name $x $y $orient
}

proc mim {name x y side} {
    place [magic::gencell_makecell sg13g2::cap_cmim w $side l $side guard 0] $name $x $y
}

# A port's label sits on a patch of its metal in the cell itself, as LVS reads only those.
proc pin {text layer x y} {
    square $layer $x $y 0.5
    box ${x}um ${y}um ${x}um ${y}um
    label $text c $layer
}

# distance from an rppd's centre to the middle of its contact heads
proc head {dimensions} {
    return [expr {[lindex $dimensions 1] / 2.0 + 0.24}]
}

# substrate tie ring on its centre line
proc ring {x1 y1 x2 y2} {
    foreach {a b c d} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2  $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
        rect psd [expr {$a - 0.4}] [expr {$b - 0.4}] [expr {$c + 0.4}] [expr {$d + 0.4}]
        rect m1 [expr {$a - 0.3}] [expr {$b - 0.3}] [expr {$c + 0.3}] [expr {$d + 0.3}]
    }
    foreach {a b c d} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2] {
        rect psc [expr {$a + 0.3}] [expr {$b - 0.2}] [expr {$c - 0.3}] [expr {$d + 0.2}]
    }
    foreach {a b c d} [list $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
        rect psc [expr {$a - 0.2}] [expr {$b + 0.3}] [expr {$c + 0.2}] [expr {$d - 0.3}]
    }
}

# An npn13G2's collector strip is at its top and its base strip at its bottom (M1), its
# emitter in the middle (M2). A riser takes the collector (side 1) or base (side -1) of the
# device at (x, y0) out of the cell on M1 and M2, to an M3 bus at height y.
proc riser {x s y {y0 0}} {
    vbar m1 $x [expr {$y0 + 1.0 * $s}] [expr {$y0 + 4.2 * $s}] 0.6
    via $x [expr {$y0 + 3.9 * $s}] 1 2
    vbar m2 $x [expr {$y0 + 3.6 * $s}] [expr {$y + 0.45 * $s}] 0.6
    via $x $y 2 3
}

# Two nets on a row of devices, each with a bus nearer the row on one half and farther on
# the other, so that both see the same wiring. They cross at x = 0, where the second net's
# M2 bridge passes under the first net's M3 at right angles, halfway between the buses.
# The first net has the near bus on the left.
set near 6.5
set far 8.3
proc buses {side reach {y0 0}} {
    set n [expr {$y0 + $::near * $side}]
    set f [expr {$y0 + $::far * $side}]
    hbar m3 [expr {-$reach}] 0.5 $n
    vbar m3 0 $n $f
    hbar m3 -0.5 $reach $f
    hbar m3 [expr {-$reach}] -1.3 $f
    hbar m3 1.3 $reach $n
    via -1.8 $f 2 3
    via 1.8 $n 2 3
    set middle [expr {($n + $f) / 2.0}]
    vbar m2 -1.8 $f $middle 0.9
    hbar m2 -1.8 1.8 $middle 0.9
    vbar m2 1.8 $middle $n 0.9
}

# The tail leaves the emitter strap through two M4 drops at the cell boundaries either side
# of the centre line, so that it crosses each base net once on its near bus and once on its
# far bus, and the drops join below the buses.
proc tail_drops {bottom} {
    foreach x [list [expr {-$::pitch}] $::pitch] {
        via $x 0 3 4
        vbar m4 $x -10.0 0 1.2
    }
    hbar m4 [expr {-$::pitch - 0.6}] [expr {$::pitch + 0.6}] -10.0 1.2
    vbar m4 0 $bottom -10.0 1.2
}

# a row of devices on the pattern given, left half as drawn and right half mirrored;
# each device's collector and base go to the near or far bus of its net
proc row {pattern names y {collector 1} {base 1}} {
    set count [llength $pattern]
    set half [expr {$count / 2}]
    foreach side {A B} {set index($side) 0}
    for {set i 0} {$i < $count} {incr i} {
        set x [expr {($i - ($count - 1) / 2.0) * $::pitch}]
        set side [lindex $pattern $i]
        npn [dict get $names $side][string index "ABCD" $index($side)] $x $y [expr {$i >= $half}]
        incr index($side)
        set nearer [expr {($side eq "A") == ($i < $half)}]
        set bus [expr {$nearer ? $::near : $::far}]
        if {$collector} {
            riser $x 1 [expr {$y + $bus}] $y
        }
        if {$base} {
            riser $x -1 [expr {$y - $bus}] $y
        }
    }
}

# tripler

cellname create tripler
load tripler

# pair, ABBA BAAB in one row: A is XQ1 (base_p, lo3_p), B is XQ2 (base_n, lo3_n)
set reach 24.0
row {A B B A B A A B} {A XQ1 B XQ2} 0
for {set i 0} {$i < 8} {incr i} {via [expr {($i - 3.5) * $pitch}] 0 2 3}
buses 1 $reach
buses -1 $reach

# tail: emitters on one M3 strap, down to the tail capacitor's top plate
hbar m3 -$reach $reach 0 1.2
tail_drops -12.5
via 0 -12.5 4 6
set tune [dict get $size tripler.tail_tune]
set tail_y [expr {-12.5 - 2.0 - $tune / 2.0}]
mim XC3 0 $tail_y $tune
vbar m6 0 -12.5 [expr {$tail_y + $tune / 2.0 - 0.6}] 2.0
ring -28.0 -5.1 28.0 5.1

# load tuning capacitor between the collector buses, coil pins on TopMetal2
set tune [dict get $size tripler.load_tune]
mim XC4 0 14 $tune
foreach {net x} {lo3_p -13.4 lo3_n 13.4} {
    via $x $near 3 4
    vbar m4 $x $near 14.6 1.2
    via $x 14 4 7
    vbar m7 $x 14 22 2.0
    pin $net m7 $x 21.5
}
hbar m6 -13.4 0 14 2.0
hbar m5 [expr {$tune / 2.0 + 0.3}] 13.4 14 1.2

# dc blocks, terminations, pair bias
set block [dict get $size tripler.dc_block]
set termination [dict get $size tripler.termination]
set offset [head $termination]
foreach {s input cap resistor} {-1 lo_in_p XC1 XR1  1 lo_in_n XC2 XR2} {
    set edge [expr {36.0 + $block / 2.0 + 0.6}]
    mim $cap [expr {$s * $edge}] -3 $block
    hbar m3 [expr {$s * $reach}] [expr {$s * 36.6}] -$near
    via [expr {$s * 36.0}] -$near 3 5
    pin $input m6 [expr {$s * ($edge + $block / 2.0 - 1.0)}] -3
    rppd $resistor [expr {$s * 31.0}] -10 $termination
    vbar m3 [expr {$s * 31.0}] -$near [expr {-10 + $offset}]
    via [expr {$s * 31.0}] [expr {-10 + $offset}] 2 3 0.3
    via [expr {$s * 31.0}] [expr {-10 - $offset}] 2 3 0.3
    vbar m3 [expr {$s * 31.0}] [expr {-10 - $offset}] -26
    vbar m1 [expr {$s * 28.0}] -5.1 -32.5 0.8
}
hbar m3 -31.5 31.5 -12
hbar m3 -31.5 -26 -26
hbar m3 26 31.5 -26

# tail resistor and coil pins at the bottom edge
set tail [dict get $size tripler.tail]
rppd XR3 3 -29 $tail
set plate_bottom [expr {$tail_y - [dict get $size tripler.tail_tune] / 2.0 - 0.6}]
vbar m5 3 $plate_bottom -26.0 2.0
via 3 -26.0 2 5 0.4
vbar m2 3 -26.0 [expr {-29 + [head $tail]}] 0.6
vbar m1 3 [expr {-29 - [head $tail]}] -32.5 0.6
via -2.5 $tail_y 6 7
vbar m7 -2.5 $tail_y -34 2.0
pin tail_top m7 -2.5 -33.5
hbar m5 4.0 7.5 $tail_y 2.0
via 6.5 $tail_y 5 7
vbar m7 6.5 $tail_y -34 2.0
pin tail_bot m7 6.5 -33.5

# bias pin on the replica's bus, linked to the mirror's base bus on M4
proc bias_pin {x0 x1} {
    global near
    hbar m3 [expr {$x0 - 2.0}] [expr {$x0 + 0.45}] $near
    hbar m3 [expr {$x0 - 2.0}] [expr {$x1 + 0.45}] -$near
    vbar m4 [expr {$x0 - 1.6}] -$near $near 0.6
    via [expr {$x0 - 1.6}] $near 3 4
    via [expr {$x0 - 1.6}] -$near 3 4
    pin bias m3 [expr {$x0 - 1.6}] $near
}

# replica resistor XR4 beside the replica at x0, mirror resistor XR5 below the mirror at x1,
# both down to the ground line at y = bottom
proc replica_mirror {cell x0 x1 bottom} {
    global size
    set replica [dict get $size $cell.replica]
    set rx [expr {$x0 - 9.0}]
    rppd XR4 $rx 0 $replica
    hbar m3 $rx $x0 0 0.8
    via $x0 0 2 3
    vbar m3 $rx 0 [head $replica] 0.8
    via $rx [head $replica] 2 3 0.3
    vbar m1 $rx [expr {-[head $replica]}] $bottom 0.6
    set mirror [dict get $size $cell.mirror]
    rppd XR5 $x1 -16 $mirror
    via $x1 0 2 4
    vbar m4 $x1 0 [expr {-16 + [head $mirror]}] 0.6
    via $x1 [expr {-16 + [head $mirror]}] 2 4 0.3
    vbar m1 $x1 [expr {-16 - [head $mirror]}] $bottom 0.6
}

# Bias: replica XQ3, mirror XQ4, regulator diodes XQ6A-D and shunt regulator XQ5 in one
# row from x0, with the level shift XR6 and the feed XR7 above it and the replica and
# mirror resistors beside and below it.
proc tripler_bias {x0} {
    global pitch near far size
    for {set k 0} {$k < 7} {incr k} {set x($k) [expr {$x0 + $k * $pitch}]}
    foreach {k name} {0 XQ3 1 XQ4 2 XQ6A 3 XQ6B 4 XQ6C 5 XQ6D 6 XQ5} {npn $name $x($k) 0}
    foreach {k top bottom} {0 near near  1 far near  2 near near  3 near near  4 near near  5 near near  6 near near} {
        riser $x($k) 1 [set $top]
        riser $x($k) -1 [expr {-[set $bottom]}]
    }
    set boundary [expr {$x(5) + $pitch / 2.0}]

    # bias, pair_bias, regulator and shift buses with their M4 links
    bias_pin $x0 $x(1)
    set middle [expr {($x(3) + $x(4)) / 2.0}]
    foreach y [list $near -$near] {
        hbar m3 [expr {$x(2) - 0.45}] [expr {$x(5) + 0.45}] $y
        via $middle $y 3 4
    }
    vbar m4 $middle -$near $near 0.6
    hbar m3 [expr {$boundary - 0.6}] [expr {$x(6) + 0.45}] $near
    hbar m3 [expr {$x(2)}] [expr {$boundary + 0.6}] 0 1.2
    foreach k {2 3 4 5} {via $x($k) 0 2 3}
    via $boundary 0 3 4
    via $boundary $near 3 4
    vbar m4 $boundary 0 $near 0.6
    set shift_x [expr {$x(6) + 1.6}]
    hbar m3 [expr {$x(1) - 0.45}] [expr {$shift_x + 0.45}] $far
    hbar m3 [expr {$x(6) - 0.45}] [expr {$shift_x + 0.45}] -$near
    vbar m4 $shift_x -$near $far 0.6
    via $shift_x $far 3 4
    via $shift_x -$near 3 4

    # replica resistor beside the row, mirror resistor below it
    replica_mirror tripler $x0 $x(1) -32.5

    # regulator emitter to the ring
    set ring_right [expr {$x(6) + 4.2}]
    hbar m2 $x(6) $ring_right 0 0.6
    via $ring_right 0 1 2 0.4
    ring [expr {$x0 - 4.2}] -5.1 $ring_right 5.1
    vbar m1 [expr {$x0 - 4.2}] -5.1 -32.5 0.8

    # level shift above the row, feed above that
    set shift [dict get $size tripler.shift]
    set left [expr {$x(1) + 0.5}]
    set right [expr {$left + 2 * [head $shift]}]
    rppd XR6 [expr {($left + $right) / 2.0}] 12 $shift 90
    via $left 12 2 3 0.3
    vbar m3 $left 12 $far 0.6
    via $right 12 2 4 0.3
    vbar m4 $right 12 $near 0.6
    via $right $near 3 4
    set feed [dict get $size tripler.feed]
    set fx [expr {$x(3) + 1.0}]
    rppd XR7 $fx 18 $feed
    via $fx [expr {18 - [head $feed]}] 2 4 0.3
    vbar m4 $fx [expr {18 - [head $feed]}] $near 0.6
    via $fx $near 3 4
    via $fx [expr {18 + [head $feed]}] 2 3 0.3
    vbar m3 $fx [expr {18 + [head $feed]}] 22 0.6
    pin vcc m3 $fx 21.7

    # pair_bias down to the route under the dc blocks
    vbar m3 $x(4) -$near -26
    hbar m3 $x(4) -31.5 -26
    return [expr {$x0 - 10.0}]
}

set left [tripler_bias -112]

# decoupling of the pair bias, right of the dc blocks
set decoupling [dict get $size tripler.decoupling]
set cx [expr {70.0 + $decoupling / 2.0 + 0.6}]
mim XC5 $cx -3 $decoupling
hbar m3 31.5 $cx -26
via $cx -26 3 6
vbar m6 $cx -26 [expr {-3 - $decoupling / 2.0 + 0.4}] 2.0
set gx [expr {$cx + $decoupling / 2.0 - 1.0}]
vbar m5 $gx [expr {-3 - $decoupling / 2.0}] -28 1.2
via $gx -28 1 5
vbar m1 $gx -28 -32.5 0.6

# ground along the bottom edge
hbar m1 $left [expr {$gx + 0.5}] -32.5
pin gnd m1 [expr {$left + 0.5}] -32.5

paint_vias
select top cell
gds write build/layout/tripler.gds

# lo_amp

# Bias: replica XQ5, mirror XQ6 and shunt regulator XQ7 in one row from x0, with the
# level shift XR6 and the feed XR7 above it. Returns the feed's top contact.
proc lo_amp_bias {x0} {
    global pitch near far size
    for {set k 0} {$k < 3} {incr k} {set x($k) [expr {$x0 + $k * $pitch}]}
    foreach {k name} {0 XQ5 1 XQ6 2 XQ7} {npn $name $x($k) 0}
    foreach {k top} {0 near 1 far 2 near} {
        riser $x($k) 1 [set $top]
        riser $x($k) -1 -$near
    }

    # bias and shift buses with their M4 links
    bias_pin $x0 $x(1)
    set shift_x [expr {$x(2) + 1.6}]
    hbar m3 [expr {$x(1) - 0.45}] [expr {$shift_x + 0.45}] $far
    hbar m3 [expr {$x(2) - 0.45}] [expr {$shift_x + 0.45}] -$near
    vbar m4 $shift_x -$near $far 0.6
    via $shift_x $far 3 4
    via $shift_x -$near 3 4

    # level shift above the row; its base_bias end runs down to the bus under the pair
    set shift [dict get $size lo_amp.shift]
    set left [expr {$x(1) + 0.5}]
    set right [expr {$left + 2 * [head $shift]}]
    rppd XR6 [expr {($left + $right) / 2.0}] 12 $shift 90
    via $left 12 2 3 0.3
    vbar m3 $left 12 $far 0.6
    hbar m3 [expr {$right - 0.45}] [expr {$x(2) + 0.45}] $near
    via $right 12 2 4 0.3
    vbar m4 $right 12 -22 0.6
    via $right $near 3 4
    via $right -22 3 4

    # feed from vcc above the level shift
    set feed [dict get $size lo_amp.feed]
    rppd XR7 $x(2) 20 $feed
    via $x(2) [expr {20 - [head $feed]}] 2 4 0.3
    vbar m4 $x(2) [expr {20 - [head $feed]}] $near 0.6
    via $x(2) $near 3 4
    via $x(2) [expr {20 + [head $feed]}] 2 3 0.3

    # replica resistor beside the row, mirror resistor below it, regulator emitter to the ring
    replica_mirror lo_amp $x0 $x(1) -26.5
    set ring_right [expr {$x(2) + 4.2}]
    hbar m2 $x(2) $ring_right 0 0.6
    via $ring_right 0 1 2 0.4
    ring [expr {$x0 - 4.2}] -5.1 $ring_right 5.1
    vbar m1 [expr {$x0 - 4.2}] -5.1 -26.5 0.8
    return [list [expr {$x0 - 10.0}] $right $x(2) [expr {20 + [head $feed]}]]
}

cellname create lo_amp
load lo_amp
set reach 11.0
set cascode_y 16.0

# input pair under its cascodes, each ABBA: A is XQ1 under XQ3 (cascode_p, lo_n),
# B is XQ2 under XQ4 (cascode_n, lo_p); a cascode's base goes down to an M1 vcc bus
row {A B B A} {A XQ1 B XQ2} 0
row {A B B A} {A XQ3 B XQ4} $cascode_y 1 0
buses 1 $reach
buses -1 $reach
buses 1 $reach $cascode_y
for {set i 0} {$i < 4} {incr i} {
    set x [expr {($i - 1.5) * $pitch}]
    via $x 0 2 3
    vbar m2 $x 3.6 [expr {$cascode_y - 0.3}] 0.6
    vbar m1 $x [expr {$cascode_y - 1.0}] 11.9 0.6
}
hbar m1 -13.0 10.5 11.9 0.8
ring -14.2 -5.1 14.2 5.1
ring -14.2 [expr {$cascode_y - 5.1}] 14.2 [expr {$cascode_y + 5.1}]

# tail resistor under the pair
hbar m3 -$reach $reach 0 1.2
set tail [dict get $size lo_amp.tail]
tail_drops [expr {-16 + [head $tail]}]
rppd XR3 0 -16 $tail
via 0 [expr {-16 + [head $tail]}] 2 4 0.3
vbar m1 0 [expr {-16 - [head $tail]}] -26.5 0.6

# tank tuning, one capacitor a side from the coil pin to gnd at the cascode ring, and the
# coil pins on TopMetal2
set tune [dict get $size lo_amp.tank_tune]
set stack_y [expr {$cascode_y + 10.0}]
set cap_y [expr {$stack_y + 2.0 + $tune / 2.0 + 1.2}]
set ring_top [expr {$cascode_y + 5.1}]
foreach {s net cap} {-1 lo_n XC3B  1 lo_p XC3A} {
    set x [expr {$s * $pitch}]
    via $x [expr {$cascode_y + $near}] 3 4
    vbar m4 $x [expr {$cascode_y + $near}] [expr {$stack_y + 0.6}] 1.2
    via $x $stack_y 4 7
    vbar m7 $x $stack_y [expr {$cascode_y + 22}] 2.0
    pin $net m7 $x [expr {$cascode_y + 21.5}]
    mim $cap $x $cap_y $tune
    vbar m6 $x $stack_y [expr {$cap_y - $tune / 2.0 + 0.4}] 2.0
    set g [expr {$s * 13.0}]
    hbar m5 $x $g $cap_y 1.2
    vbar m5 $g $ring_top $cap_y 1.2
    via $g $ring_top 1 5
}

# coupling capacitors and base feeds
set coupling [dict get $size lo_amp.coupling]
set base_feed [dict get $size lo_amp.base_feed]
set offset [head $base_feed]
foreach {s input cap resistor} {-1 lo3_p XC1 XR1  1 lo3_n XC2 XR2} {
    set edge [expr {24.0 + $coupling / 2.0 + 0.6}]
    mim $cap [expr {$s * $edge}] -3 $coupling
    hbar m3 [expr {$s * $reach}] [expr {$s * 24.6}] -$near
    via [expr {$s * 24.0}] -$near 3 5
    pin $input m6 [expr {$s * ($edge + $coupling / 2.0 - 1.5)}] -3
    rppd $resistor [expr {$s * 18.0}] -14 $base_feed
    vbar m3 [expr {$s * 18.0}] -$near [expr {-14 + $offset}]
    via [expr {$s * 18.0}] [expr {-14 + $offset}] 2 3 0.3
    via [expr {$s * 18.0}] [expr {-14 - $offset}] 2 3 0.3
    vbar m3 [expr {$s * 18.0}] [expr {-14 - $offset}] -22
    vbar m1 [expr {$s * 14.2}] -5.1 -26.5 0.8
}

# bias left of the coupling capacitors, with vcc over to the cascode bases
lassign [lo_amp_bias -62] left bias_right feed_x feed_top
vbar m3 $feed_x $feed_top 26 0.6
hbar m3 $feed_x -16.0 26 0.8
vbar m3 -16.0 26 11.9 0.8
hbar m3 -16.0 -13.0 11.9 0.8
via -13.0 11.9 1 3
pin vcc m3 -16.0 26

# decoupling of the base bias right of the coupling capacitors
set decoupling [dict get $size lo_amp.decoupling]
set cx [expr {48.0 + $decoupling / 2.0 + 0.6}]
mim XC4 $cx -3 $decoupling
hbar m3 $bias_right $cx -22
via $cx -22 3 6
vbar m6 $cx -22 [expr {-3 - $decoupling / 2.0 + 0.4}] 2.0
set gx [expr {$cx + $decoupling / 2.0 - 1.0}]
vbar m5 $gx [expr {-3 - $decoupling / 2.0}] -24 1.2
via $gx -24 1 5
vbar m1 $gx -24 -26.5 0.6
hbar m1 $left [expr {$gx + 0.5}] -26.5
pin gnd m1 [expr {$left + 0.5}] -26.5

paint_vias
select top cell
gds write build/layout/lo_amp.gds
puts "lo_core done"
quit -noprompt
