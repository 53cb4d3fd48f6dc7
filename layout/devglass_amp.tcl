# devglass_amp: the drawn amplifier leaves placed under and beside the bias filter
foreach leaf {bias_filter amp_supply tia_core feedback cmfb limiter} {
    gds read $leaf.gds
}
load devglass_amp

source [file join [file dirname [info script]] procs assembly.tcl]

# Floorplan: the bias filter's MIM array on top, with amp_supply's decap
# under its vss plate; the core in a strip below, in a substrate tap ring.
# tia_core's inputs face left, its outputs right; cmfb and feedback are
# turned a quarter so that their sense and output pins face tia_core.
# amp_supply's pins on its left edge, heights in its own coordinates
set supply_pin(vdd_amp) 71.5
set supply_pin(vdd) 69.5
set supply_pin(vss) 0.75

place bias_filter Xbias 0 0
place amp_supply Xsupply 1.0 1.0
place tia_core Xcore 49 -62
place cmfb Xcmfb 132.3 -23.93 90
place feedback Xfeedback 101.5 -60 90
place limiter Xlimit 122 -60

# Supply straps on metal3 under the bias filter, full width
set left -7.8
set right 264.0
set strap(vdd) -2.3
set strap(vss) -3.9
foreach net {vdd vss} {
    rect m3 $left [expr {$strap($net) - 0.6}] $right [expr {$strap($net) + 0.6}]
}

# Left channel: metal2 lanes from the bias filter's channel down to the top
# channel under the straps. Inner lanes turn right first, so no two cross.
# vdd and vss sit 1.5 um apart, over the test mux's supply pins below.
foreach net {en vbn_sq vbp vbn vdd_amp vlevel} k {0 1 2 3 4 5} {
    set lane($net) [expr {-2.8 - 0.5 * $k}]
    set turn($net) [expr {-1.9 - 0.5 * $k}]
}
set lane(vdd) -5.9
set lane(iref) -6.65
set lane(vss) -7.4
set turn(vss) $strap(vss)
set turn(vdd) $strap(vdd)
set turn(iref) 94.5
set top 192.5
foreach net {en vlevel iref} {
    vwire m2 $lane($net) $turn($net) $top
}
foreach net {vbn_sq vbn vbp} entry {88.9 93.1 101.2} {
    vwire m2 $lane($net) $turn($net) $entry
}
vwire m2 $lane(vdd_amp) $turn(vdd_amp) 106.2
vwire m2 $lane(vss) $turn(vss) 80.0
via via2 $lane(vss) $strap(vss)
via via2 $lane(vdd) $strap(vdd)

# Entries into the bias filter's channel on metal1, at the left ends of its
# tracks and rails
foreach {net y x} {vss 80.0 0.8  vbn_sq 88.9 5.0  en 90.3 3.5  vbn 93.1 1.0
                   iref 94.5 41.6  vbp 101.2 2.5  vdd_amp 106.2 0.8} {
    via via1 $lane($net) $y
    hwire m1 $lane($net) $x $y
}

# amp_supply's pins on its left edge, reached on metal1
foreach net {vdd_amp vdd vss} {
    set y [expr {1.0 + $supply_pin($net)}]
    via via1 $lane($net) $y
    hwire m1 $lane($net) 1.3 $y
    via via1 1.3 $y
}
vwire m2 $lane(vdd) $turn(vdd) [expr {1.0 + $supply_pin(vdd)}]

# Top channel: en and vbn_sq run on to the squarer; the bias lines turn down
# into the bias channel left of tia_core, the highest turning farthest right
set far(en) 192.0
set far(vbn_sq) 191.3
foreach net {en vbn_sq} {
    hwire m2 $lane($net) $far($net) $turn($net)
}
foreach net {vbp vbn vdd_amp vlevel} x {45.1 44.6 44.1 43.6} {
    hwire m2 $lane($net) $x $turn($net)
    set drop($net) $x
}
set drop(vss) 45.7
set drop(vcmfb) 46.2
via via2 $drop(vss) $strap(vss)

# Bias bus on metal3 over tia_core to cmfb's pins, which face down
set bus(vdd_amp) -43.0
set bus(vss) -43.8
set bus(vcmfb) -44.6
set bus(vbn) -45.4
set bus(vbp) -46.2
set bus(vlevel) -47.0
set pin_x(vdd_amp) 111.8
set pin_x(vss) 88.8
set pin_x(vcmfb) 93.94
set pin_x(vbn) 103.92
set pin_x(vbp) 108.94
set pin_x(vlevel) 84.1
set cmfb_edge -41.43
foreach net {vdd_amp vbn vbp vlevel} {
    vwire m2 $drop($net) $turn($net) $bus($net)
}
vwire m2 $drop(vss) $strap(vss) -57.0
vwire m2 $drop(vcmfb) -13.5 $bus(vcmfb)
foreach net {vdd_amp vss vcmfb vbn vbp vlevel} {
    via via2 $drop($net) $bus($net)
    hwire m3 $drop($net) $pin_x($net) $bus($net) 0.4
}
vwire m3 $pin_x(vdd_amp) $bus(vdd_amp) -40.3
foreach net {vss vbn vbp} {
    via via2 $pin_x($net) $bus($net)
    vwire m2 $pin_x($net) $bus($net) $cmfb_edge
}
via via1 $pin_x(vbp) $cmfb_edge
via via3 $pin_x(vcmfb) $bus(vcmfb)
vwire m4 $pin_x(vcmfb) $bus(vcmfb) $cmfb_edge

# tia_core's spines on its left edge, 0.9 to 1.4 um in: metal3 onto the
# metal2 ones, metal1 onto the supply pins
foreach {net y} {vbn -52.0 vbp -25.0 vcmfb -13.5} {
    via via2 $drop($net) $y
    hwire m3 $drop($net) 50.15 $y
    via via2 50.15 $y
}
vwire m2 $drop(vbn) $bus(vbn) -52.0
vwire m2 $drop(vbp) $bus(vbp) -25.0
foreach {net y} {vss -57.0 vdd_amp -16.5} {
    via via1 $drop($net) $y
    hwire m1 $drop($net) 49.6 $y
}

# vlevel down to the bar between feedback's shunt gates, and feedback's
# substrate ties up to the vss bus
via via2 $pin_x(vlevel) $bus(vlevel)
vwire m2 $pin_x(vlevel) $bus(vlevel) -55.6 0.4
via via2 100.0 $bus(vss)
vwire m2 100.0 $bus(vss) -56.165
via via1 100.0 -56.165
hwire m3 $pin_x(vss) 100.0 $bus(vss) 0.4

# Inputs: metal4 from tia_core's gates down to the disk pins, inp nearer the
# test mux; feedback's inputs reached under tia_core
set bottom -80.0
set in_x(inp) 46.95
set in_x(inn) 47.95
set tia_in(inp) -36.65
set tia_in(inn) -37.45
foreach net {inp inn} {
    hwire m2 $in_x($net) 49.6 $tia_in($net) 0.4
    stack $in_x($net) $tia_in($net) 2 4
    vwire m4 $in_x($net) $tia_in($net) $bottom
}
# feedback's input pins are its lead MIMs' bottom plates, which keep all other
# metal3 1.34 um away, so they are reached on metal2 with a via inside the pin
foreach {net y riser pin_y} {inp -64.0 78.6 -58.25  inn -65.0 79.45 -61.75} {
    stack $in_x($net) $y 2 4
    hwire m2 $in_x($net) $riser $y
    vwire m2 $riser $y $pin_y
    hwire m2 $riser 80.2 $pin_y
    rect m2 80.01 [expr {$pin_y - 0.19}] 80.39 [expr {$pin_y + 0.19}]
    rect via2 80.06 [expr {$pin_y - 0.14}] 80.34 [expr {$pin_y + 0.14}]
}

# Outputs: metal4 from tia_core's drains past cmfb's sense pins, metal3 under
# cmfb to the bus beside feedback and the limiter, then down to the disk pins
set out_x(outp) 75.4
set out_x(outn) 76.4
set tia_out(outp) -26.8
set tia_out(outn) -27.6
set sense(outp) {80.7 -9.18}
set sense(outn) {84.1 -24.18}
# outn takes the lower run, beside feedback's inp side, which it feeds anyway
set run(outp) -49.5
set run(outn) -50.5
set bus_x(outp) 118.2
set bus_x(outn) 117.0
foreach net {outp outn} {
    lassign $sense($net) sx sy
    hwire m2 74.0 $out_x($net) $tia_out($net) 0.4
    stack $out_x($net) $tia_out($net) 2 4
    stack $out_x($net) $sy 1 4
    hwire m1 $out_x($net) $sx $sy
    vwire m4 $out_x($net) $sy $run($net)
    stack $out_x($net) $run($net) 3 4
    hwire m3 $out_x($net) $bus_x($net) $run($net)
    vwire m3 $bus_x($net) $run($net) $bottom
}
foreach {net fb_y limiter_y} {outp -59.415 -56.0  outn -58.245 -64.0} {
    stack $bus_x($net) $fb_y 1 3
    hwire m1 115.7 $bus_x($net) $fb_y
    via via2 $bus_x($net) $limiter_y
    hwire m2 $bus_x($net) 121.1 $limiter_y
}

# Substrate tap ring on vss around tia_core, cmfb, feedback and the limiter
proc ring_side {x1 y1 x2 y2} {
    rect psd $x1 $y1 $x2 $y2
    rect psc [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
    rect li [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    rect mcon [expr {$x1 + 0.2}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
    rect m1 $x1 $y1 $x2 $y2
}
set ring {42.7 -73.5 181.2 -7.0}
lassign $ring rx1 ry1 rx2 ry2
ring_side $rx1 $ry1 [expr {$rx1 + 0.6}] $ry2
ring_side [expr {$rx2 - 0.6}] $ry1 $rx2 $ry2
ring_side $rx1 $ry1 $rx2 [expr {$ry1 + 0.6}]
ring_side $rx1 [expr {$ry2 - 0.6}] $rx2 $ry2
vwire m1 121.4 -68.6 [expr {$ry1 + 0.3}]
via via1 $drop(vss) [expr {$ry2 - 0.3}]

# Inner nets that benches probe
tag vdd_amp m2 20.0 $turn(vdd_amp)
tag vbn m2 20.0 $turn(vbn)
tag vbp m2 20.0 $turn(vbp)
tag xcore_tail m2 73.7 -56.5
tag xbias_vbn_sense m1 150.0 88.2
tag xbias_vbp_boost m1 150.0 87.5

# Ports in schematic order
set box_h 0.5
pin vdd m3 1 $left [expr {$strap(vdd) - 0.6}] [expr {$left + 2.0}] [expr {$strap(vdd) + 0.6}]
pin vss m3 2 $left [expr {$strap(vss) - 0.6}] [expr {$left + 2.0}] [expr {$strap(vss) + 0.6}]
foreach net {iref en vlevel} index {3 4 5} {
    pin $net m2 $index [expr {$lane($net) - 0.15}] [expr {$top - 0.5}] [expr {$lane($net) + 0.15}] [expr {$top + 0.15}]
}
foreach net {inp inn} index {6 7} {
    pin $net m4 $index [expr {$in_x($net) - 0.15}] [expr {$bottom - 0.15}] [expr {$in_x($net) + 0.15}] [expr {$bottom + 0.5}]
}
foreach net {outp outn} index {8 9} {
    pin $net m3 $index [expr {$bus_x($net) - 0.15}] [expr {$bottom - 0.15}] [expr {$bus_x($net) + 0.15}] [expr {$bottom + 0.5}]
}
pin vbn_sq m2 10 [expr {$far(vbn_sq) - 0.5}] [expr {$turn(vbn_sq) - 0.15}] [expr {$far(vbn_sq) + 0.15}] [expr {$turn(vbn_sq) + 0.15}]

gds write devglass_amp
quit -noprompt
