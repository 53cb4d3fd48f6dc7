# devglass: the macro, with the test mux beside the amplifier's inputs and the
# squarer at the far end of its outputs
foreach leaf {devglass_amp test_mux squarer} {
    gds read $leaf.gds
}
load devglass

source [file join [file dirname [info script]] procs assembly.tcl]

# Where devglass_amp leaves its nets: lanes down its left side, straps and
# lanes under the bias filter, the disk pins on its bottom edge
set top 192.5
set bottom -80.0
set strap(vdd) -2.3
set strap(vss) -3.9
set lane(vdd) -5.9
set lane(vss) -7.4
set lane(en) -2.8
set lane(vlevel) -5.3
set lane(iref) -6.65
set turn(en) -1.9
set turn(vbn_sq) -2.4
set in_x(inp) 46.95
set in_x(inn) 47.95
set out_x(outp) 118.2
set out_x(outn) 117.0

place devglass_amp Xamp 0 0
set mux_x -7.65
set mux_top -6.0
place test_mux Xmux $mux_x [expr {$mux_top - 74.0}]

# Test mux: its supply pins lie under the amplifier's vdd and vss lanes, which
# run on down to them; test and test_pad come down outside those lanes and
# cross them on metal1
foreach net {vdd vss} {
    vwire m2 $lane($net) $strap($net) $mux_top
}
set lane(test) -7.9
set lane(test_pad) -8.4
foreach {net across pin_x} [list test -4.9 [expr {$mux_x + 9.0}] test_pad -5.4 [expr {$mux_x + 5.5}]] {
    vwire m2 $lane($net) $top $across
    via via1 $lane($net) $across
    hwire m1 $lane($net) $pin_x $across
    via via1 $pin_x $across
    vwire m2 $pin_x $across $mux_top
}

# Mux outputs onto the amplifier's input lanes: inp straight across on
# metal4, inn below the bias bus on metal3
set edge [expr {$mux_x + 50.0}]
set mux_in(inp) [expr {$mux_top - 74.0 + 38.5}]
set mux_in(inn) [expr {$mux_top - 74.0 + 35.5}]
set jog [expr {$edge + 0.25}]
foreach net {inp inn} {
    hwire m2 [expr {$edge - 0.3}] $jog $mux_in($net) 0.5
}
via via2 $jog $mux_in(inp)
via via3 $jog $mux_in(inp)
hwire m4 $jog $in_x(inp) $mux_in(inp)
vwire m2 $jog $mux_in(inn) -50.0
via via2 $jog -50.0
hwire m3 $jog $in_x(inn) -50.0
via via3 $in_x(inn) -50.0

# Squarer at the far end, its right edge against the clk lane. Its pins in
# its own coordinates: inputs on the left edge, supplies and controls on top,
# clk on the right edge.
set sq_w 67.42
set sq_h 62.5
array set sq_top {vdd 62.0 vss 47.9 vbn_sq 49.3 en 48.6}
array set sq_left {inp 45.5 inn 42.5}
set sq_clk 9.7
set clk_x 264.0
set sq_x [expr {$clk_x - 0.35 - $sq_w}]
set sq_top_y -6.0
set sq_y [expr {$sq_top_y - $sq_h}]
place squarer Xsquarer $sq_x $sq_y

# en and vbn_sq leave their lanes short of the squarer and cross its top on
# metal1, the one reaching farther on the upper track
set reach {en 192.0 vbn_sq 191.3}
set order [lsort -real -decreasing [list $sq_top(en) $sq_top(vbn_sq)]]
foreach net {en vbn_sq} {
    set x [dict get $reach $net]
    set pin_x [expr {$sq_x + $sq_top($net)}]
    set track [expr {[lsearch $order $sq_top($net)] ? -5.2 : -4.7}]
    vwire m2 $x $turn($net) $track
    via via1 $x $track
    hwire m1 $x $pin_x $track
    vwire m1 $pin_x $track [expr {$sq_top_y - 0.25}]
}

# Squarer supplies up to the straps
foreach net {vdd vss} width {0.4 0.23} {
    set x [expr {$sq_x + $sq_top($net)}]
    vwire m1 $x [expr {$sq_top_y - 0.25}] -5.75 $width
    via via1 $x -5.75
    vwire m2 $x -5.75 $strap($net)
    via via2 $x $strap($net)
}

# Amplifier outputs to the squarer's inputs, under the limiter
foreach {net run riser} {outp -71.0 192.6 outn -72.0 193.2} {
    set in [expr {$sq_y + $sq_left([expr {$net eq "outp" ? "inp" : "inn"}])}]
    via via2 $out_x($net) $run
    hwire m2 $out_x($net) $riser $run
    vwire m2 $riser $run $in
    hwire m2 $riser [expr {$sq_x + 0.25}] $in
}

# clk up the right edge to the control edge
set clk_y [expr {$sq_y + $sq_clk}]
hwire m2 [expr {$sq_x + $sq_w - 0.25}] $clk_x $clk_y
vwire m2 $clk_x $clk_y $top

# Inner nets that benches probe
tag xamp_vbp m2 20.0 -2.9
tag xamp_vbn m2 20.0 -3.4
tag xamp_vdd_amp m2 20.0 -3.9
tag xamp_vcmfb m2 46.2 -20.0
tag xamp_xcore_tail m2 73.7 -56.5
tag vbn_sq m2 100.0 $turn(vbn_sq)

# Ports in schematic order; vdd and vss are the straps, marked for the LEF
set left -7.8
set right 264.0
pin vdd m3 1 $left [expr {$strap(vdd) - 0.6}] [expr {$left + 2.0}] [expr {$strap(vdd) + 0.6}] power
pin vss m3 2 $left [expr {$strap(vss) - 0.6}] [expr {$left + 2.0}] [expr {$strap(vss) + 0.6}] ground
foreach net {iref en test test_pad vlevel} index {3 4 5 6 7} {
    pin $net m2 $index [expr {$lane($net) - 0.15}] [expr {$top - 0.5}] [expr {$lane($net) + 0.15}] [expr {$top + 0.15}]
}
foreach net {inp inn} index {8 9} {
    pin $net m4 $index [expr {$in_x($net) - 0.15}] [expr {$bottom - 0.15}] [expr {$in_x($net) + 0.15}] [expr {$bottom + 0.5}]
}
foreach net {outp outn} index {10 11} {
    pin $net m3 $index [expr {$out_x($net) - 0.15}] [expr {$bottom - 0.15}] [expr {$out_x($net) + 0.15}] [expr {$bottom + 0.5}]
}
pin clk m2 12 [expr {$clk_x - 0.15}] [expr {$top - 0.5}] [expr {$clk_x + 0.15}] [expr {$top + 0.15}]

gds write devglass
lef write devglass -hide
quit -noprompt
