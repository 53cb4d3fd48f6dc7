# amp_supply: metal1 strap and gate decap for vdd_amp, to sit under the bias MIM
load amp_supply

proc um {v} { return [format %.3fum [expr {round($v / 0.005) * 0.005}]] }

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# Via1 tile with its metal pads, centred on (x, y)
proc via1 {x y} {
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Kit device, one cell per parameter set, placed by its centre
proc place {name x y device args} {
    global cells
    set key [list $device {*}$args]
    if {![dict exists $cells $key]} {
        box values 0 0 0 0
        magic::gencell sky130::$device $name {*}$args
        dict set cells $key [instance list celldef $name]
        select cell $name
        delete
    }
    box values 0 0 0 0
    getcell [dict get $cells $key] child 0 0 parent [um $x] [um $y]
    identify $name
    select clear
}
set cells {}

proc pin {name index x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c m2
    port make $index
}
proc tag {name x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c m1
}

# Floorplan: strap and decap centred on one row, vss along the bottom,
# the vdd_amp bus along the top
set row 38.5
set bus_low 70.6
set bus_high 72.4
set vdd_low 68.9
set vdd_high 70.1

# R1: four 60 um segments of 1.5 um metal1, both free ends at the top
set seg_end 30.285
for {set k 0} {$k < 4} {incr k} {
    set seg($k) [expr {2.0 + 3.0 * $k}]
    place r1_$k $seg($k) $row sky130_fd_pr__res_generic_m1 w 1.5 l 60
}
foreach {from to side} {0 1 -1 1 2 1 2 3 -1} net {seg1 seg2 seg3} {
    set y_end [expr {$row + $side * $seg_end}]
    rect m1 [expr {$seg($from) - 0.75}] [expr {$y_end - $side * 0.135}] \
        [expr {$seg($to) + 0.75}] [expr {$y_end + $side * 0.6}]
    tag $net [expr {($seg($from) + $seg($to)) / 2}] [expr {$y_end + $side * 0.3}]
}

# vdd onto the first segment, the last segment up to the bus
rect m1 [expr {$seg(0) - 0.75}] [expr {$row + $seg_end - 0.135}] [expr {$seg(0) + 0.75}] $vdd_high
rect m2 0 $vdd_low [expr {$seg(0) + 0.75}] $vdd_high
rect m1 [expr {$seg(3) - 0.75}] [expr {$row + $seg_end - 0.135}] [expr {$seg(3) + 0.75}] $bus_high
foreach dx {-0.4 0.4} {
    foreach y [list [expr {$vdd_low + 0.3}] [expr {$vdd_high - 0.3}]] {
        via1 [expr {$seg(0) + $dx}] $y
    }
    foreach y [list [expr {$bus_low + 0.45}] [expr {$bus_high - 0.45}]] {
        via1 [expr {$seg(3) + $dx}] $y
    }
}

# Decap: five rings of five 60/4 fingers, so that all diffusion is within 15 um of
# a tap (LU.2). Neighbouring rings overlap on one shared column.
set nf 5
set half [expr {($nf * 4.29 + 0.29) / 2}]
set pitch [expr {2 * ($half + 0.425)}]
set first 26.1
for {set k 0} {$k < 5} {incr k} {
    set xd($k) [expr {$first + $pitch * $k}]
    place decap_$k $xd($k) $row sky130_fd_pr__nfet_01v8 w 60 l 4 nf $nf guard 1 topc 1 botc 1
}
set left [expr {$first - $half}]
set right [expr {$xd(4) + $half}]
set strap [expr {$right + 0.23}]
set outer [expr {$strap + 1.5}]

# Gate bars above and below the fingers, joined by a strap over the last ring.
# The bars stay under 3 um tall, clear of the wide-metal spacing to the fingers.
set bar_start [expr {$left + 0.31}]
set bar_top [expr {$row + 33.0}]
rect m1 $bar_start [expr {$row + 30.16}] $outer $bar_top
rect m1 $bar_start [expr {$row - 30.16}] $outer [expr {$row - 32.0}]
rect m1 $strap [expr {$row - 32.0}] $outer $bar_top
rect m2 0 $bus_low $outer $bus_high
for {set xv [expr {$bar_start + 0.6}]} {$xv < $outer - 0.3} {set xv [expr {$xv + 1.5}]} {
    via1 $xv [expr {$bus_low + 0.45}]
}

# Ring contacts on every shared column but the one under the strap
for {set i 0} {$i < 5} {incr i} {
    set x [expr {$left - 0.425 + $pitch * $i}]
    lappend rings $x
    rect viali [expr {$x - 0.085}] [expr {$row - 29.9}] [expr {$x + 0.085}] [expr {$row + 29.9}]
    rect m1 [expr {$x - 0.115}] [expr {$row - 30.0}] [expr {$x + 0.115}] [expr {$row + 30.0}]
}

# Sources, drains and rings to vss on metal2 straps, down a spine to the vss bus
set spine [expr {[lindex $rings 0] - 0.2}]
foreach dy {-25 -15 -5 5 15 25} {
    set y [expr {$row + $dy}]
    rect m2 [expr {$spine - 0.3}] [expr {$y - 0.25}] [expr {$right - 0.145}] [expr {$y + 0.25}]
    foreach x $rings { via1 $x $y }
    for {set k 0} {$k < 5} {incr k} {
        for {set j 0} {$j <= $nf} {incr j} {
            via1 [expr {$xd($k) - $half + 0.145 + 4.29 * $j}] $y
        }
    }
}
rect m2 [expr {$spine - 0.3}] 0 [expr {$spine + 0.3}] [expr {$row + 25.25}]
rect m2 0 0 [expr {$spine + 0.3}] 1.5

# Ports in schematic order
pin vdd 1 0 $vdd_low 0.5 $vdd_high
pin vss 2 0 0 0.5 1.5
pin vdd_amp 3 0 $bus_low 0.5 $bus_high

gds write amp_supply
quit -noprompt
