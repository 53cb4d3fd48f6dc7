# test_mux: live branch above the axis, its always-off twin mirrored below
load test_mux

proc um {v} { return [format %.3fum [expr {round($v / 0.005) * 0.005}]] }

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# Branch geometry is given as a height dy above the axis; the twin is drawn
# by the same code with side -1.
set axis 37.0
set side 1
proc at {dy} {
    global axis side
    return [expr {$axis + $side * $dy}]
}
proc r {layer x1 dy1 x2 dy2} { rect $layer $x1 [at $dy1] $x2 [at $dy2] }

# Contact centred on (x, dy) with its pads
proc v {kind x dy} {
    lassign [dict get {mcon {viali 0.085 li 0.085 m1 0.145} via1 {via1 0.13 m1 0.16 m2 0.16} \
        via2 {via2 0.14 m2 0.25 m3 0.25} via3 {via3 0.16 m3 0.25 m4 0.25}} $kind] \
        cut half below low above high
    r $below [expr {$x - $low}] [expr {$dy - $low}] [expr {$x + $low}] [expr {$dy + $low}]
    r $above [expr {$x - $high}] [expr {$dy - $high}] [expr {$x + $high}] [expr {$dy + $high}]
    r $cut [expr {$x - $half}] [expr {$dy - $half}] [expr {$x + $half}] [expr {$dy + $half}]
}

# Kit device, one cell per parameter set
proc device {kind args} {
    global cells
    set key [list $kind {*}$args]
    if {![dict exists $cells $key]} {
        box values 0 0 0 0
        magic::gencell sky130::$kind scratch {*}$args
        dict set cells $key [instance list celldef scratch]
        select cell scratch
        delete
    }
    return [dict get $cells $key]
}
set cells {}

# Cell origin at (x, dy); the twin takes the vertical mirror of the orientation
proc place {cell name x dy {orient 0}} {
    global side
    if {$side < 0} {
        set orient [dict get {0 v 90 90v} $orient]
    }
    box values 0 0 0 0
    getcell $cell $orient child 0 0 parent [um $x] [um [at $dy]]
    identify $name
    select clear
}

proc tag {name layer x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
}
proc pin {name layer index x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    label $name c $layer
    port make $index
}

# Floorplan: trunks on metal2 along the left, branch tracks on metal1
set width 50.0
set height 74.0
set x_vss 0.25
set x_vdd 1.75
set x_pad 5.5
set x_test 9.0
set x_test_b 14.0
set dy_vss 2.215
set dy_gate 8.15
set dy_gate_b 12.72
set dy_vdd 14.15
set dy_plate 12.25
set dy_res 35.6
set x_res 26.5
set x_mim 25.0
set x_drop 43.5

set mim [device sky130_fd_pr__cap_mim_m3_1 w 22.2 l 22.2 nx 2]
set res [device sky130_fd_pr__res_high_po_0p69 l 39.9 guard 1]
set pass_n [device sky130_fd_pr__nfet_01v8_lvt w 2 l 0.15 nf 2 guard 1]
set pass_p [device sky130_fd_pr__pfet_01v8_lvt w 5 l 0.35 nf 2 guard 1]
set clamp [device sky130_fd_pr__nfet_01v8 w 0.42 l 0.15 nf 1 guard 1]

proc branch {s names nets} {
    global side mim res pass_n pass_p clamp
    global x_vss x_vdd x_pad x_test x_test_b dy_vss dy_gate dy_gate_b dy_vdd dy_plate dy_res x_res x_mim x_drop
    set side $s
    lassign $names rn cn mn mp mc
    lassign $nets plate node

    # MIM pair with its bottom plates joined, R under its outer edge
    place $mim $cn $x_mim 25.3
    r m3 [expr {$x_mim - 0.6}] 14.0 [expr {$x_mim + 0.6}] 36.6
    place $res $rn $x_res $dy_res 90

    # R: test_pad on the left head, the bottom plate on the right, ring to vss
    v via1 $x_pad $dy_res
    v via1 [expr {$x_res + 21.7}] $dy_res
    r m2 [expr {$x_res + 21.54}] [expr {$dy_res - 0.16}] [expr {$x_res + 22.35}] [expr {$dy_res + 0.16}]
    v via2 [expr {$x_res + 22.1}] $dy_res
    set ring [expr {$x_res - 22.595}]
    foreach dy {-0.3 0.3} { v mcon $ring [expr {$dy_res + $dy}] }
    r m1 [expr {$ring - 0.145}] [expr {$dy_res - 0.6}] [expr {$ring + 0.145}] [expr {$dy_res + 0.6}]
    r m1 0.0 [expr {$dy_res - 0.15}] $ring [expr {$dy_res + 0.15}]
    v via1 $x_vss $dy_res

    # Top plates joined below the pair and dropped to metal2 clear of the bottom plate
    foreach x1 {20.5 26.0} {
        r m4 $x1 [expr {$dy_plate - 0.3}] [expr {$x1 + 2.0}] 14.6
    }
    r m4 20.5 [expr {$dy_plate - 0.3}] [expr {$x_drop + 0.25}] [expr {$dy_plate + 0.3}]
    v via3 $x_drop $dy_plate
    v via2 $x_drop $dy_plate
    r m2 [expr {$x_drop - 0.25}] 4.54 [expr {$x_drop + 0.25}] $dy_plate

    # Transmission gate and clamp
    place $pass_n $mn 41.0 4.0
    place $pass_p $mp 46.0 9.9
    place $clamp $mc 37.5 10.5

    # nfet: fingers joined by a poly bar over the top heads, drain down to the pin line
    r poly 40.595 5.09 41.405 5.44
    foreach dy {3.3 3.8} { v via1 41.0 $dy }
    r m2 40.84 1.25 41.16 3.96
    foreach x {40.52 41.48} {
        foreach dy {4.2 4.7} { v via1 $x $dy }
        r m2 [expr {$x - 0.16}] 4.04 [expr {$x + 0.16}] 4.86
    }
    r m2 40.36 4.54 $x_drop 4.86
    r m1 41.08 5.16 41.40 [expr {$dy_gate + 0.19}]
    v via1 41.24 $dy_gate
    r m2 [expr {$x_test - 0.25}] [expr {$dy_gate - 0.15}] 41.40 [expr {$dy_gate + 0.15}]

    # pfet: drain down to the pin line, sources up to the clamp line, gates on the gate track
    foreach dy {7.7 8.2 8.7} { v via1 46.0 $dy }
    r m2 45.84 1.25 46.16 8.86
    foreach x {45.36 46.64} {
        foreach dy {10.5 11.0 11.5 12.0} { v via1 $x $dy }
        r m2 [expr {$x - 0.16}] 10.34 [expr {$x + 0.16}] 12.16
    }
    r m2 37.56 10.34 46.8 10.66
    r m1 $x_test_b [expr {$dy_gate_b - 0.115}] 46.475 [expr {$dy_gate_b + 0.115}]

    # Output line to the right edge
    r m2 40.84 1.25 50.0 1.75

    # Clamp: source tied to its ring, drain onto the clamp line, gate up to the gate track
    r li 36.71 10.4 37.28 10.6
    v mcon 36.71 10.0
    r m1 36.565 [expr {$dy_vss - 0.145}] 36.855 10.145
    r m1 37.56 10.31 37.88 10.69
    v via1 37.72 10.5
    r m1 37.355 10.87 37.645 $dy_gate_b

    # Unused gate pads, grown to the metal1 minimum area
    r m1 40.615 2.45 40.905 2.84
    r m1 45.525 6.965 46.475 7.195
    r m1 37.355 9.75 37.645 10.13

    # Rings: nfet to the vss track, pfet to the vdd track under the MIM
    v mcon 39.95 $dy_vss
    r m1 0.0 [expr {$dy_vss - 0.145}] 40.095 [expr {$dy_vss + 0.145}]
    v via1 $x_vss $dy_vss
    v mcon 47.0 13.23
    r m1 46.855 13.085 47.145 [expr {$dy_vdd + 0.15}]
    r m1 [expr {$x_vdd - 0.16}] [expr {$dy_vdd - 0.15}] 47.145 [expr {$dy_vdd + 0.15}]
    v via1 $x_vdd $dy_vdd

    # Net names for the extraction
    tag $plate m2 $x_drop [at 9.0]
    tag $node m3 $x_mim [at 25.3]
}

branch 1 {r1 c1 m1 m2 m3} {switch_p res_p}
branch -1 {r2 c2 m4 m5 m6} {switch_n res_n}
set side 1

# Inverter on the axis, pfet left and nfet right
set inverter_p [device sky130_fd_pr__pfet_01v8 w 1 l 0.15 nf 1 guard 1]
set inverter_n [device sky130_fd_pr__nfet_01v8 w 0.42 l 0.15 nf 1 guard 1]
place $inverter_p m7 12.0 0
place $inverter_n m8 16.0 0

# vdd to the pfet source and ring
rect m1 [expr {$x_vdd - 0.16}] 36.85 11.895 37.15
v via1 $x_vdd 0
v mcon 11.21 0

# test onto the upper gate pads
v via1 $x_test 0.8
rect m1 8.84 37.65 16.145 37.935
rect m1 15.855 37.37 16.145 37.935
rect m1 11.855 35.9 12.145 36.295
rect m1 15.855 36.25 16.145 36.63

# test_b up to the live branch's gate track, hopping the vss track on metal2
rect m1 12.105 36.84 15.895 37.16
v via1 $x_test_b 0
rect m2 [expr {$x_test_b - 0.16}] 36.84 [expr {$x_test_b + 0.16}] 41.16
v via1 $x_test_b 4.0
rect m1 [expr {$x_test_b - 0.15}] 40.84 [expr {$x_test_b + 0.15}] [at $dy_gate_b]
tag test_b m1 $x_test_b 45.0

# The nfet source leaves sideways before it drops to the twin's vss track,
# since straight down it would cross the lower gate pad.
rect m1 16.105 36.79 16.73 37.21
rect m1 16.5 [at [expr {-$dy_vss - 0.145}]] 16.73 37.21
v mcon 16.615 -0.995

# Twin gates: M4 to vss, M5 and M6 to vdd
set side -1
v via1 $x_test $dy_gate
r m1 [expr {$x_test - 0.15}] $dy_vss [expr {$x_test + 0.15}] $dy_gate
r m1 [expr {$x_test_b - 0.15}] $dy_gate_b [expr {$x_test_b + 0.15}] $dy_vdd
set side 1

# Trunks from the top edge
rect m2 [expr {$x_vss - 0.25}] 0.0 [expr {$x_vss + 0.25}] $height
rect m2 [expr {$x_vdd - 0.25}] [at -$dy_vdd] [expr {$x_vdd + 0.25}] $height
rect m2 [expr {$x_pad - 0.3}] [at -$dy_res] [expr {$x_pad + 0.3}] $height
rect m2 [expr {$x_test - 0.25}] 37.64 [expr {$x_test + 0.25}] $height

pin vdd m2 1 [expr {$x_vdd - 0.25}] [expr {$height - 0.5}] [expr {$x_vdd + 0.25}] $height
pin vss m2 2 [expr {$x_vss - 0.25}] [expr {$height - 0.5}] [expr {$x_vss + 0.25}] $height
pin test m2 3 [expr {$x_test - 0.25}] [expr {$height - 0.5}] [expr {$x_test + 0.25}] $height
pin test_pad m2 4 [expr {$x_pad - 0.3}] [expr {$height - 0.5}] [expr {$x_pad + 0.3}] $height
pin inp m2 5 [expr {$width - 0.5}] [at 1.25] $width [at 1.75]
set side -1
pin inn m2 6 [expr {$width - 0.5}] [at 1.75] $width [at 1.25]
set side 1

gds write test_mux
quit -noprompt
