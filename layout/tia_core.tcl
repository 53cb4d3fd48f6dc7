# tia_core: common-centroid input pair, tail and loads
units microns
snap internal
cellname create tia_core
load tia_core

proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

proc via1 {x y} {
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Substrate or well tap along a rail, metal1 on top
proc tap {kind x1 x2 y} {
    set diff [expr {$kind eq "p" ? "psd" : "nsd"}]
    rect $diff $x1 [expr {$y - 0.265}] $x2 [expr {$y + 0.265}]
    rect ${kind}sc [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    rect li [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    rect mcon [expr {$x1 + 0.3}] [expr {$y - 0.085}] [expr {$x2 - 0.3}] [expr {$y + 0.085}]
    rect m1 $x1 [expr {$y - 0.175}] $x2 [expr {$y + 0.175}]
}

# Generate a device once and return its cell
proc device {type args} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$type scratch {*}$args
    select cell scratch
    set def [instance list celldef]
    delete
    return $def
}

# The kit's cells are centred on their bounding box, so a row with gate
# contacts on one side only is placed 0.155 um (nfet) or 0.18 um (pfet) off
# its diffusion centre.
proc place {def x y} {
    box values 0 0 0 0
    getcell $def child 0 0 parent $x $y
}

proc pin {name layer x1 y1 x2 y2 index} {
    box values $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

# Floorplan: rows centred on xc, risers for outn, outp and tail at x1, x2, x3
set xc 12.02
set x1 22.85
set x2 23.75
set x3 24.7
set width 25.4
set rail_end 22.3
set y_tap_low 18.875
set y_tap_mid 31.05

# Tail: six rows of 25 fingers, W=2 L=0.5, sources on shared vss rails.
# Facing rows share their gate contacts, so those rows are 2.55 apart.
set tail_top [device nfet_01v8 w 2 l 0.5 nf 25 guard 0 topc 1 botc 0]
set tail_bottom [device nfet_01v8 w 2 l 0.5 nf 25 guard 0 topc 0 botc 1]
set tail_rows {2.3 -1 5.5 1 8.05 -1 11.25 1 13.8 -1 17.0 1}
foreach y [list 0.4 3.9 9.65 15.4 $y_tap_low] {
    tap p 0 $rail_end $y
}
foreach {dc side} $tail_rows {
    place [expr {$side > 0 ? $tail_top : $tail_bottom}] $xc [expr {$dc + 0.155 * $side}]
    set gate [expr {$dc + 1.275 * $side}]
    lappend gates(vbn) $gate
    rect m1 0.9 [expr {$gate - 0.115}] [expr {$xc + 9.71}] [expr {$gate + 0.115}]
    via1 1.15 $gate
    set rail [expr {$dc - 1.6 * $side}]
    rect m2 [expr {$xc - 9.1}] [expr {$dc - 0.4}] [expr {$x3 + 0.3}] [expr {$dc + 0.4}]
    for {set k 0} {$k <= 25} {incr k} {
        set x [expr {$xc + ($k - 12.5) * 0.79}]
        if {$k % 2} {
            via1 $x $dc
        } else {
            rect m1 [expr {$x - 0.115}] $dc [expr {$x + 0.115}] $rail
        }
    }
}
rect m2 0.9 [lindex $gates(vbn) 0] 1.4 [lindex $gates(vbn) end]

# Input pair: ABBA over BAAB, units of four 4 um fingers, a shorted dummy
# finger at each row end. Gates are collected on the channel side by a poly
# bar, because L=0.15 fingers get their contacts on alternate sides.
set pair_unit [device nfet_01v8_lvt w 4 l 0.15 nf 4 guard 0]
set pair_dummy [device nfet_01v8_lvt w 4 l 0.15 nf 1 guard 0]
set y_top 28.15
set y_bottom 21.75
set y_channel 24.95
set y_inp [expr {$y_channel + 0.4}]
set y_inn [expr {$y_channel - 0.4}]
rect m2 [expr {$x3 - 0.3}] [expr {[lindex $tail_rows 0] - 0.4}] [expr {$x3 + 0.3}] [expr {$y_top - 1.0}]
# per row: centre, channel side, track offsets for outn outp tail, unit order
set pair_rows [list \
    $y_top -1 {1.25 0 -1.25} {A B B A} \
    $y_bottom 1 {0 -1.25 1.25} {B A A B}]
foreach {yr side tracks order} $pair_rows {
    foreach {dn dp dt} $tracks {}
    rect m2 [expr {$xc - 5.0}] [expr {$yr + $dn - 0.25}] $x1 [expr {$yr + $dn + 0.25}]
    rect m2 [expr {$xc - 5.0}] [expr {$yr + $dp - 0.25}] $x2 [expr {$yr + $dp + 0.25}]
    rect m2 [expr {$xc - 5.0}] [expr {$yr + $dt - 0.25}] [expr {$x3 + 0.3}] [expr {$yr + $dt + 0.25}]
    via1 $x1 [expr {$yr + $dn}]
    via1 $x2 [expr {$yr + $dp}]

    set k 0
    foreach device $order {
        set xu [expr {$xc + ($k - 1.5) * 2.51}]
        place $pair_unit $xu $yr
        rect poly [expr {$xu - 0.885}] [expr {$yr + $side * 2.09}] [expr {$xu + 0.885}] [expr {$yr + $side * 2.44}]
        # The outer gate contacts are joined as well, since one alone is
        # under the metal1 minimum area.
        foreach end {1 -1} {
            rect m1 [expr {$xu - 0.865}] [expr {$yr + $end * $side * 2.16}] [expr {$xu + 0.865}] [expr {$yr + $end * $side * 2.39}]
        }
        set drain [expr {$device eq "A" ? $dn : $dp}]
        foreach dx {-0.48 0.48} { via1 [expr {$xu + $dx}] [expr {$yr + $drain}] }
        foreach dx {-0.96 0 0.96} { via1 [expr {$xu + $dx}] [expr {$yr + $dt}] }
        set xs [expr {$xu + 0.4 * $side}]
        set yg [expr {$device eq "A" ? $y_inp : $y_inn}]
        rect m1 [expr {$xs - 0.13}] $yg [expr {$xs + 0.13}] [expr {$yr + $side * 2.2}]
        via1 $xs $yg
        incr k
    }

    foreach xd [list [expr {$xc - 5.535}] [expr {$xc + 5.535}]] {
        place $pair_dummy $xd $yr
        set outer [expr {$yr - $side * 1.9}]
        set rail [expr {$side < 0 ? $y_tap_mid : $y_tap_low}]
        rect m1 [expr {$xd - 0.335}] $outer [expr {$xd + 0.335}] $rail
        rect m1 [expr {$xd - 0.335}] [expr {$yr + $side * 1.9}] [expr {$xd + 0.335}] [expr {$yr + $side * 2.39}]
    }
}
rect m2 0 [expr {$y_inp - 0.2}] [expr {$xc + 4.33}] [expr {$y_inp + 0.2}]
rect m2 0 [expr {$y_inn - 0.2}] [expr {$xc + 4.33}] [expr {$y_inn + 0.2}]
tap p 0 $rail_end $y_tap_mid
rect m1 0 0.4 0.6 $y_tap_mid

# Loads: M4/M5 in four rows ABABA BABAB BABAB ABABA, M6/M7 in two rows
# CDDC DCCD, sources on shared vdd rails. A and C drive outn.
set load_top [device pfet_01v8 w 2 l 0.5 nf 4 guard 0 topc 1 botc 0]
set load_bottom [device pfet_01v8 w 2 l 0.5 nf 4 guard 0 topc 0 botc 1]
set share_top [device pfet_01v8_lvt w 2 l 0.5 nf 4 guard 0 topc 1 botc 0]
set share_bottom [device pfet_01v8_lvt w 2 l 0.5 nf 4 guard 0 topc 0 botc 1]
rect nwell 0 31.6 [expr {$rail_end + 0.2}] 50.6
foreach y {34.8 40.64 47.15} {
    tap n 0.2 $rail_end $y
}
rect m1 0 34.8 0.6 47.15
set load_rows {
    33.2 -1 load {A B A B A} {outn outp}
    36.4 1 load {B A B A B} {outp outn}
    39.04 -1 load {B A B A B} {outn outp}
    42.24 1 load {A B A B A} {outp outn}
    45.55 -1 share {C D D C} {outn outp}
    48.75 1 share {D C C D} {outp outn}
}
foreach {dc side kind order tracks} $load_rows {
    set cell [set ${kind}_[expr {$side > 0 ? "top" : "bottom"}]]
    set count [llength $order]
    set gate [expr {$dc + 1.32 * $side}]
    lappend gates($kind) $gate
    set rail [expr {$dc - 1.6 * $side}]
    foreach net $tracks dy {0.5 -0.5} {
        set track($net) [expr {$dc + $dy}]
        set xend [expr {$net eq "outn" ? $x1 : $x2}]
        rect m2 [expr {$xc - 1.875 * ($count - 1) - 0.95}] [expr {$dc + $dy - 0.2}] $xend [expr {$dc + $dy + 0.2}]
        via1 $xend [expr {$dc + $dy}]
    }
    rect m1 0.9 [expr {$gate - 0.115}] [expr {$xc + 1.875 * ($count - 1) + 1.415}] [expr {$gate + 0.115}]
    via1 1.15 $gate
    set k 0
    foreach device $order {
        set xu [expr {$xc + ($k - ($count - 1) / 2.0) * 3.75}]
        place $cell $xu [expr {$dc + 0.18 * $side}]
        set net [expr {$device in {A C} ? "outn" : "outp"}]
        foreach dx {-0.79 0.79} { via1 [expr {$xu + $dx}] $track($net) }
        foreach dx {-1.58 0 1.58} {
            rect m1 [expr {$xu + $dx - 0.115}] $dc [expr {$xu + $dx + 0.115}] $rail
        }
        incr k
    }
}
rect m2 0.9 [lindex $gates(load) 0] 1.4 [lindex $gates(load) end]
rect m2 0.9 [lindex $gates(share) 0] 1.4 [lindex $gates(share) end]

# Output spines on the right, away from the inputs
rect m1 [expr {$x1 - 0.25}] [expr {$y_bottom - 0.16}] [expr {$x1 + 0.25}] [expr {$track(outn) + 0.16}]
rect m1 [expr {$x2 - 0.25}] [expr {$y_bottom - 1.41}] [expr {$x2 + 0.25}] [expr {$track(outp) + 0.16}]
via1 $x1 34.4
via1 $x2 35.2
rect m2 $x1 34.2 $width 34.6
rect m2 $x2 35.0 $width 35.4

# Ports in schematic order, and the tail for the benches
pin vdd m1 0 45.0 0.6 46.0 1
pin vss m1 0 10.0 0.6 11.0 2
pin inp m2 0 [expr {$y_inp - 0.2}] 0.6 [expr {$y_inp + 0.2}] 3
pin inn m2 0 [expr {$y_inn - 0.2}] 0.6 [expr {$y_inn + 0.2}] 4
pin outp m2 [expr {$width - 0.6}] 35.0 $width 35.4 5
pin outn m2 [expr {$width - 0.6}] 34.2 $width 34.6 6
rect m2 0 12.6 1.4 13.0
pin vbn m2 0 12.6 0.6 13.0 7
rect m2 0 38.0 1.4 38.4
pin vbp m2 0 38.0 0.6 38.4 8
rect m2 0 47.0 1.4 47.4
pin vcmfb m2 0 47.0 0.6 47.4 9
box values [expr {$x3 - 0.3}] 5.0 [expr {$x3 + 0.3}] 6.0
label tail c m2

gds write tia_core
quit -noprompt
