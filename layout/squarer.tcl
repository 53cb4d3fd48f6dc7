# squarer: three pfet pairs, converter and output stage under the decaps
units microns
snap internal
cellname create squarer
load squarer

proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

proc via1 {x y} {
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via {type x y} {
    switch $type {
        via2 { set cut 0.28; set pads {m2 0.5 m3 0.5} }
        via3 { set cut 0.32; set pads {m3 0.5 m4 0.5} }
    }
    foreach {layer size} $pads {
        set h [expr {$size / 2.0}]
        rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }
    set h [expr {$cut / 2.0}]
    rect $type [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# From metal1 up to the given metal
proc stack {x y top} {
    via1 $x $y
    if {$top >= 3} { via via2 $x $y }
    if {$top >= 4} { via via3 $x $y }
}

proc device {kind args} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$kind scratch {*}$args
    select cell scratch
    set def [instance list celldef]
    delete
    return $def
}

proc place {def name x y {orient 0}} {
    box values 0 0 0 0
    getcell $def $orient child 0 0 parent $x $y
    identify $name
    select clear
}

proc pin {name layer index x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

proc column {x y1 y2 {half 0.115}} {
    rect m1 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# Tap: diffusion, contacts and li over the whole box, metal1 only where asked.
# Contacts stop further from the ends than from the sides, so that li and
# metal1 cover them by 0.13 um at the ends.
proc tap {kind x1 y1 x2 y2 {metal 1}} {
    set long [expr {$x2 - $x1 > $y2 - $y1}]
    set cx [expr {$long ? 0.25 : 0.18}]
    set cy [expr {$long ? 0.18 : 0.25}]
    set mx [expr {$long ? 0.12 : 0.15}]
    set my [expr {$long ? 0.15 : 0.12}]
    rect ${kind}sd $x1 $y1 $x2 $y2
    rect ${kind}sc [expr {$x1 + $cx}] [expr {$y1 + $cy}] [expr {$x2 - $cx}] [expr {$y2 - $cy}]
    rect li [expr {$x1 + $mx}] [expr {$y1 + $my}] [expr {$x2 - $mx}] [expr {$y2 - $my}]
    if {$metal} {
        rect mcon [expr {$x1 + $cx}] [expr {$y1 + $cy}] [expr {$x2 - $cx}] [expr {$y2 - $cy}]
        rect m1 [expr {$x1 + $mx}] [expr {$y1 + $my}] [expr {$x2 - $mx}] [expr {$y2 - $my}]
    }
}

# Channel tracks on metal2: land records each via so the track is drawn once
# over the span it serves
proc land {channel net x} {
    global track reach
    via1 $x $track($channel,$net)
    lappend reach($channel,$net) $x
}
proc tracks {} {
    global track reach
    foreach key [array names reach] {
        set xs [lsort -real $reach($key)]
        set y $track($key)
        rect m2 [expr {[lindex $xs 0] - 0.16}] [expr {$y - 0.16}] [expr {[lindex $xs end] + 0.16}] [expr {$y + 0.16}]
    }
}

# Floorplan in y: nfet row, channel 1, pfet row on vdd_sq facing down, the
# pline strip, tails and second and third pairs facing up, channel 2, the
# input pair facing down, resistors and the coupling capacitors
set y_n_diff 1.9
set y_n_rail 2.11
set y_p1_diff 12.9
set y_p1_rail 12.69
set y_strip {13.48 13.71}
set y_p2_diff 14.3
set y_p2_rail 14.51
set y_pair_diff 15.32
set y_input_pair 30.33
set y_res 30.0
set y_res_gate 32.3

# Channel tracks from the bottom. Where an nfet column and a pfet column
# share an x, the nfet's track must be the lower one. drop lies between the
# static en_b and en, since clk or pline beside it slows its rise and moves
# the duty.
set k 0
foreach net {line_s hold_n vbn_sq mirror compare pline en_b drop en clk hold_p} {
    set track(1,$net) [expr {4.3 + 0.6 * $k}]
    incr k
}
# gate_bias lies right under the input pair, the only track besides the
# pair's own three that crosses it
set k 0
foreach net {tail pre_n pre_p gate_bias mid_p mid_n mirror compare vss vbn_sq line_s} {
    set track(2,$net) [expr {20.8 + 0.6 * $k}]
    incr k
}
foreach net {tail_a tail_b tail_c} { set track(2,$net) $track(2,tail) }

# Vertical lines on the right of the rows
set x_vdd_sq 47.2
set x_vss 47.9
set x_en 48.6
set x_vbn 49.3
set x_mirror 50.0
set x_compare 51.4
set x_line 50.7

# A MOS row device. face down: gates above the diffusion, whose top is at
# ybase; face up: gates below, diffusion bottom at ybase. nets names each
# source/drain column; rail nets get a via to the row's rail, others run on
# metal1 to their track in the channel the row faces.
proc mos {name kind w l nf xc face ybase nets} {
    global track pad
    set pitch [expr {$l + 0.29}]
    set ptype [string match p* $kind]
    set shift [expr {$ptype ? 0.18 : 0.155}]
    set gap [expr {$ptype ? 0.32 : 0.275}]
    if {$face eq "down"} {
        set def [device $kind w $w l $l nf $nf guard 0 topc 1 botc 0]
        place $def $name $xc [expr {$ybase - $w / 2.0 + $shift}]
        set edge [expr {$ybase - $w}]
        set pad($name) [expr {$ybase + $gap}]
        set channel [expr {$ybase > 20 ? 2 : 1}]
    } else {
        set def [device $kind w $w l $l nf $nf guard 0 topc 0 botc 1]
        place $def $name $xc [expr {$ybase + $w / 2.0 - $shift}]
        set edge [expr {$ybase + $w}]
        set pad($name) [expr {$ybase - $gap}]
        set channel [expr {$ybase > 10 ? 2 : 1}]
    }
    set k 0
    foreach net $nets {
        set x [expr {$xc - $nf * $pitch / 2.0 + $k * $pitch}]
        if {$net in {vdd_sq vss}} {
            global y_rail_$name
            via1 $x [set y_rail_$name]
        } elseif {$net ne "-"} {
            column $x $edge $track($channel,$net)
            land $channel $net $x
        }
        incr k
    }
}

# Gate pads of fingers first..last joined by a metal1 bar from x1 to x2
proc gates {name l xc nf first last {x1 ""} {x2 ""}} {
    global pad
    set pitch [expr {$l + 0.29}]
    set half [expr {max($l - 0.04, 0.29) / 2.0}]
    set left [expr {$xc - $nf * $pitch / 2.0 + ($first + 0.5) * $pitch - $half}]
    set right [expr {$xc - $nf * $pitch / 2.0 + ($last + 0.5) * $pitch + $half}]
    if {$x1 ne ""} { set left [expr {min($left, $x1 - 0.115)}] }
    if {$x2 ne ""} { set right [expr {max($right, $x2 + 0.115)}] }
    rect m1 $left [expr {$pad($name) - 0.115}] $right [expr {$pad($name) + 0.115}]
}

# Gate riser in a gap beside the device, down or up to its track
proc riser {name x channel net} {
    global pad track
    column $x $pad($name) $track($channel,$net)
    land $channel $net $x
}

# nfet row, gates below, sources on the vss rail. The converter and output
# devices sit at the right end, under the third pair, to keep compare and
# mirror short.
foreach name {M20 M11 M53 M30 M36 M12 M14 M16} { set y_rail_$name $y_n_rail }
mos M20 nfet_01v8_lvt 2 1 8 8.76 up $y_n_diff {line_s pline line_s pline line_s pline line_s pline line_s}
gates M20 1 8.76 8 0 7 "" 14.47
riser M20 14.47 1 vbn_sq
mos M11 nfet_01v8 0.5 1 1 33.9 up $y_n_diff {vss hold_n}
gates M11 1 33.9 1 0 0 "" 35.1
riser M11 35.1 1 vbn_sq
# M53 and M54 share the vss column, gates on one bar
mos M53 nfet_01v8 2 0.3 2 36.6 up $y_n_diff {mirror vss compare}
gates M53 0.3 36.6 2 0 1 "" 37.69
riser M53 37.69 1 mirror
mos M30 nfet_01v8 2 0.3 1 38.9 up $y_n_diff {vss drop}
gates M30 0.3 38.9 1 0 0 "" 39.7
riser M30 39.7 1 compare
mos M36 nfet_01v8 2 0.15 1 40.7 up $y_n_diff {vss clk}
mos M12 nfet_01v8 0.42 0.15 1 42.12 up $y_n_diff {hold_n compare}
gates M36 0.15 40.7 1 0 0 "" 42.12
riser M36 41.4 1 drop
mos M14 nfet_01v8 0.42 0.15 1 43.9 up $y_n_diff {vss en_b}
gates M14 0.15 43.9 1 0 0 "" 44.6
riser M14 44.6 1 en
mos M16 nfet_01v8 0.42 0.15 1 45.6 up $y_n_diff {vss compare}
gates M16 0.15 45.6 1 0 0 "" 46.3
riser M16 46.3 1 en_b

rect m2 33.09 [expr {$y_n_rail - 0.16}] [expr {$x_vss + 0.16}] [expr {$y_n_rail + 0.16}]
via1 $x_vss $y_n_rail
tap p 3.0 0.45 48.2 0.98
rect m1 3.0 0 48.2 0.89

# pfet row on vdd_sq, gates above
foreach name {M7 M31 M21 M9 M10 M37 M22 M32 M13} { set y_rail_$name $y_p1_rail }
set clk_cols {}
for {set k 0} {$k <= 24} {incr k} { lappend clk_cols [expr {$k % 2 ? "clk" : "vdd_sq"}] }
mos M7 pfet_01v8_lvt 2 0.5 24 13.08 down $y_p1_diff $clk_cols
mos M21 pfet_01v8_lvt 2 0.5 3 24.645 down $y_p1_diff {vdd_sq pline vdd_sq pline}
mos M9 pfet_01v8_lvt 0.5 0.5 1 27.125 down $y_p1_diff {vdd_sq hold_p}
mos M31 pfet_01v8_lvt 2 0.5 4 30.0 down $y_p1_diff {vdd_sq drop vdd_sq drop vdd_sq}
mos M10 pfet_01v8 0.42 0.15 1 33.62 down $y_p1_diff {hold_p compare}
mos M37 pfet_01v8 2 0.15 1 34.96 down $y_p1_diff {vdd_sq clk}
mos M22 pfet_01v8 0.42 0.15 1 36.72 down $y_p1_diff {vdd_sq pline}
mos M32 pfet_01v8 0.42 0.15 1 38.06 down $y_p1_diff {vdd_sq drop}
mos M13 pfet_01v8 0.42 0.15 1 39.4 down $y_p1_diff {vdd_sq en_b}

# pline bar over M7 to M31, widened up into the strip that feeds the tails
rect m1 3.765 [expr {$pad(M7) - 0.115}] 32.315 [lindex $y_strip 1]
rect m1 3.6 [lindex $y_strip 0] 40.96 [lindex $y_strip 1]
riser M31 32.2 1 pline
gates M10 0.15 33.62 1 0 0 "" 35.63
gates M37 0.15 34.96 1 0 0
riser M10 35.63 1 drop
gates M22 0.15 36.72 1 0 0
gates M32 0.15 38.06 1 0 0
gates M13 0.15 39.4 1 0 0 36.5 40.07
riser M13 40.07 1 en

rect nwell 2.1 10.55 41.35 13.45
tap n 2.3 11.0 2.83 12.8
tap n 40.6 11.0 41.13 12.8
rect m2 2.4 [expr {$y_p1_rail - 0.16}] [expr {$x_vdd_sq + 0.16}] [expr {$y_p1_rail + 0.16}]
via1 2.565 $y_p1_rail
via1 40.865 $y_p1_rail
via1 $x_vdd_sq $y_p1_rail

# Tails on vdd_sq, gates below on the pline strip
foreach name {M0 M40 M50} { set y_rail_$name $y_p2_rail }
set tail_cols(M0) tail_a
set tail_cols(M40) tail_b
set tail_cols(M50) tail_c
foreach {name xc} {M0 6.6 M40 24.2 M50 37.8} {
    set nets {}
    for {set k 0} {$k <= 8} {incr k} { lappend nets [expr {$k % 2 ? $tail_cols($name) : "vdd_sq"}] }
    mos $name pfet_01v8_lvt 2 0.5 8 $xc up $y_p2_diff $nets
    rect m1 [expr {$xc - 2.995}] [lindex $y_strip 1] [expr {$xc + 2.995}] [expr {$pad($name) + 0.115}]
    gates $name 0.5 $xc 8 0 7
    rect nwell [expr {$xc - 3.485}] 13.3 [expr {$xc + 3.485}] 17.45
    tap n [expr {$xc - 3.3}] 16.7 [expr {$xc + 3.3}] 17.23 0
    for {set k 0} {$k <= 8} {incr k 2} {
        set x [expr {$xc - 3.16 + 0.79 * $k}]
        column $x $y_p2_diff 17.11
        rect mcon [expr {$x - 0.085}] 16.88 [expr {$x + 0.085}] 17.05
    }
}
rect m2 3.28 [expr {$y_p2_rail - 0.16}] [expr {$x_vdd_sq + 0.16}] [expr {$y_p2_rail + 0.16}]
via1 $x_vdd_sq $y_p2_rail

# Input pair: ABBA over two mirrored islands, each with a dummy finger at
# both ends, so that pre_n and pre_p see the same columns and dummies. A is
# M1 (gate_p, drain pre_n); each dummy is shorted to the drain beside it.
# The pair faces up to the coupling capacitors, so that each gate reaches
# its plate on a riser of 6 um with nothing of another net beside it. Every
# femtofarad on gate_p adds about 0.7 fF at inp.
set yp [expr {$y_input_pair + 0.32}]
set y_diff [expr {$y_input_pair - 2.0}]
foreach {name xc order} {pair_left 9.7 {pre_n pre_p} pair_right 12.9 {pre_p pre_n}} {
    lassign $order left right
    mos $name pfet_01v8_lvt 2 0.35 4 $xc down $y_input_pair [list $left $left tail_a $right $right]
    foreach side {-1 1} {
        set xpad [expr {$xc + 0.96 * $side}]
        set xcol [expr {$xc + 1.28 * $side}]
        rect m1 [expr {min($xpad - 0.155, $xcol - 0.115)}] [expr {$yp - 0.115}] [expr {max($xpad + 0.155, $xcol + 0.115)}] [expr {$yp + 0.115}]
        column $xcol $y_input_pair [expr {$yp + 0.115}]
    }
}
rect nwell 7.32 [expr {$y_diff - 1.18}] 15.28 [expr {$y_input_pair + 0.5}]
tap n 7.62 [expr {$y_diff - 0.93}] 14.98 [expr {$y_diff - 0.4}] 0
foreach x {9.7 12.9} { rect mcon [expr {$x - 0.085}] [expr {$y_diff - 0.75}] [expr {$x + 0.085}] [expr {$y_diff - 0.58}] }

# The gate vias sit on the R1 and R2 heads, in the plate margin beside the
# capm
set y_via [expr {$y_res_gate + 0.18}]

# gate_p: A pads up to a metal1 bar just clear of the C3a plate, riser on
# the left
set y_bar [expr {$yp + 0.55}]
foreach x {9.38 13.22} {
    rect m1 [expr {$x - 0.155}] [expr {$yp - 0.115}] [expr {$x + 0.155}] $y_bar
}
rect m1 8.685 [expr {$y_bar - 0.115}] 13.375 [expr {$y_bar + 0.115}]
column 8.8 [expr {$y_bar - 0.115}] $y_via
via1 8.8 $y_via
via via2 8.8 $y_via

# gate_n: B pads up on li to a bar above, riser on the right
set y_li [expr {$yp + 0.83}]
foreach x {10.02 12.58} {
    rect li [expr {$x - 0.175}] [expr {$yp - 0.085}] [expr {$x + 0.175}] [expr {$y_li + 0.17}]
    rect m1 [expr {$x - 0.155}] [expr {$yp - 0.115}] [expr {$x + 0.155}] [expr {$yp + 0.29}]
}
rect li 9.845 $y_li 13.97 [expr {$y_li + 0.17}]
rect mcon 13.715 $y_li 13.885 [expr {$y_li + 0.17}]
rect m1 13.655 [expr {$y_li - 0.06}] 13.945 [expr {$y_li + 0.23}]
column 13.8 [expr {$y_li - 0.03}] $y_via
via1 13.8 $y_via
via via2 13.8 $y_via

# Second and third pairs, one shared tail column each, gates on risers
foreach {name w xc tail left right drain_left drain_right well_top tap_y} {
    M41 4 31.0 tail_b pre_n pre_p mid_p mid_n 20.5 19.72
    M51 2 44.6 tail_c mid_p mid_n mirror compare 18.5 17.72
} {
    mos $name pfet_01v8_lvt $w 0.35 2 $xc up $y_pair_diff [list $drain_left $tail $drain_right]
    gates $name 0.35 $xc 2 0 0 [expr {$xc - 1.14}]
    gates $name 0.35 $xc 2 1 1 "" [expr {$xc + 1.14}]
    riser $name [expr {$xc - 1.14}] 2 $left
    riser $name [expr {$xc + 1.14}] 2 $right
    rect nwell [expr {$xc - 2.0}] 14.82 [expr {$xc + 2.0}] $well_top
    tap n [expr {$xc - 1.6}] $tap_y [expr {$xc + 1.6}] [expr {$tap_y + 0.53}] 0
    rect mcon [expr {$xc - 0.085}] [expr {$tap_y + 0.18}] [expr {$xc + 0.085}] [expr {$tap_y + 0.35}]
}

# Resistors: bodies from y_res up, both ends of every resistor at the
# bottom. Long ones are series segments joined on metal1; a single segment
# brings its top end down on a metal1 strip beside the body.
proc resistor {name l n x0 first last} {
    global y_res
    set def [device res_high_po_0p35 l $l nx $n guard 0]
    place $def $name [expr {$x0 + 0.83 * ($n - 1) / 2.0}] [expr {$y_res + $l / 2.0 + 2.08}]
    set top [expr {$y_res + $l + 4.13}]
    set bottom [expr {$y_res + 0.03}]
    for {set i 0} {$i < $n - 1} {incr i} {
        set xa [expr {$x0 + 0.83 * $i - 0.125}]
        set xb [expr {$x0 + 0.83 * ($i + 1) + 0.125}]
        if {$i % 2 == 0} {
            rect m1 $xa [expr {$top - 0.3}] $xb $top
        } else {
            rect m1 $xa $bottom $xb [expr {$bottom + 0.3}]
        }
    }
    end_column $x0 $first
    end_column [expr {$x0 + 0.83 * ($n - 1)}] $last
}
proc single {name l x side first last} {
    global y_res
    set def [device res_high_po_0p35 l $l nx 1 guard 0]
    place $def $name $x [expr {$y_res + $l / 2.0 + 2.08}]
    set top [expr {$y_res + $l + 4.13}]
    set strip [expr {$x + 0.6 * $side}]
    rect m1 [expr {$x - 0.125}] [expr {$top - 0.3}] [expr {$strip + 0.125 * $side}] $top
    end_column $x $first
    end_column $strip $last $top
}
proc end_column {x net {from ""}} {
    global track y_res
    if {$net eq "-"} { return }
    if {$from eq ""} { set from [expr {$y_res + 0.33}] }
    column $x $track(2,$net) $from 0.125
    land 2 $net $x
}

# R1 and R2 lie under their own plates, gate ends on the risers and heads
# just inside the plates
set y_res $y_res_gate
resistor R1 22.5 8 2.99 gate_bias -
resistor R2 22.5 8 13.8 - gate_bias
set y_res 30.0
single RA1 8 22.8 -1 pre_n vss
single RA2 8 23.8 1 pre_p vss
single RB1 10 26.0 -1 mid_p vss
single RB2 10 27.0 1 mid_n vss
single RC1 20 45.24 -1 compare mirror
single RS 6 33.2 1 line_s vss
resistor R4 24 10 35.5 gate_bias vss
resistor R3 20 6 52.0 gate_bias vbn_sq

# Decaps and coupling capacitors. C3 is three units whose vss plates are
# joined on metal3 and whose vdd_sq tops meet on metal4; C4 sits above the
# coupling pair, its vdd_sq strip tied to the top of the unit next to it.
set unit [device cap_mim_m3_1 w 30 l 30]
place $unit C3a 18.43 15.7 h
place $unit C3b 51.49 15.7
place $unit C3c 51.49 47.3
rect m3 34.3 0.5 35.6 30.9
rect m3 35.56 30.8 67.42 32.2
rect m4 33.9 10.0 36.0 20.0
rect m4 40.0 30.4 60.0 32.6
place [device cap_mim_m3_1 w 20 l 20] C4 23.43 52.3
rect m4 33.86 50.0 36.0 55.0

# C1 and C2, 5.5 um squares of 62 fF, side by side over R1 and R2,
# mirrored about the pair. Each input sees the gate side's wiring through
# its series plate, so the plates are no larger than the duty rows need.
# They are painted here rather than taken from the kit's cell, whose contact strip
# on the bottom plate adds 0.4 fF at each input; the gate vias come up
# through a tab at the inner lower corner.
proc coupling {xc yc} {
    foreach {layer half} {mimcap 2.75 mimcc 2.05 m4 2.055 m3 2.95} {
        rect $layer [expr {$xc - $half}] [expr {$yc - $half}] [expr {$xc + $half}] [expr {$yc + $half}]
    }
}
coupling 5.69 35.05
coupling 16.91 35.05

# Inputs to the top plates. inn crosses under inp on metal2 and comes down
# to C2 clear of the C4 plates.
rect m2 0 45.34 1.0 45.66
via via2 1.0 45.5
via via3 1.0 45.5
rect m4 0.75 45.25 4.2 45.75
rect m4 3.7 37.0 4.2 45.75
rect m2 0 42.34 10.8 42.66
via via2 10.8 42.5
via via3 10.8 42.5
rect m4 10.55 41.05 11.05 42.75
rect m4 10.55 41.05 15.4 41.55
rect m4 14.9 37.0 15.4 41.55

# pline from the bottom edge of C4 down to the strip
stack 28.3 40.6 4
rect m4 28.05 40.35 28.55 43.0
column 28.3 [lindex $y_strip 0] 40.6

# vdd through R5, under the top-right unit, to vdd_sq. The spine takes
# vdd_sq to the rails and, through the bottom plate of C4, to the decap tops.
set top 62.5
set right 67.42
set r5 [device res_high_po_5p73 l 2.2 guard 0]
place $r5 R5 62.0 58.0
rect m1 61.8 60.0 62.2 $top
via1 60.0 55.5
rect m2 [expr {$x_vdd_sq - 0.16}] 55.34 60.16 55.66
via1 $x_vdd_sq 55.5
column $x_vdd_sq $y_p1_rail 55.5
via1 $x_vdd_sq 52.0
rect m2 33.25 51.84 [expr {$x_vdd_sq + 0.16}] 52.16
via via2 33.5 52.0

# Lines from the top edge and between the channels
column $x_vss 0.54 $top
stack $x_vss 31.5 3
land 2 vss $x_vss
column $x_en $track(1,en) $top
land 1 en $x_en
column $x_vbn $track(1,vbn_sq) $top
land 1 vbn_sq $x_vbn
land 2 vbn_sq $x_vbn
foreach {x net} [list $x_mirror mirror $x_compare compare $x_line line_s] {
    column $x $track(1,$net) $track(2,$net)
    land 1 $net $x
    land 2 $net $x
}
lappend reach(1,clk) [expr {$right - 0.16}]
tracks

set edge [expr {$top - 0.4}]
pin vdd m1 1 61.8 $edge 62.2 $top
pin vss m1 2 [expr {$x_vss - 0.115}] $edge [expr {$x_vss + 0.115}] $top
pin inp m2 3 0 45.34 0.6 45.66
pin inn m2 4 0 42.34 0.6 42.66
pin vbn_sq m1 5 [expr {$x_vbn - 0.115}] $edge [expr {$x_vbn + 0.115}] $top
pin en m1 6 [expr {$x_en - 0.115}] $edge [expr {$x_en + 0.115}] $top
pin clk m2 7 [expr {$right - 0.4}] [expr {$track(1,clk) - 0.16}] $right [expr {$track(1,clk) + 0.16}]

gds write squarer
quit -noprompt
