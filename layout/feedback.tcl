# feedback: Rf segments, lead MIMs and level shunts
load feedback

proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um \
        [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    paint $layer
}

# Contact of minimum size with its metal pads
proc via {type x y} {
    switch $type {
        via1 { set cut 0.26; set pads {m1 0.5 m2 0.5} }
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
proc stack {x y top} {
    for {set i 1} {$i < $top} {incr i} { via via$i $x $y }
}

# Generate a kit device and return its cell; place puts its origin at (x, y)
proc device {kind args} {
    box values 0 0 0 0
    magic::gencell sky130::$kind scratch {*}$args
    set cell [instance list celldef scratch]
    select cell scratch
    delete
    return $cell
}
proc place {cell name x y {orient 0}} {
    getcell $cell $orient child 0 0 parent ${x}um ${y}um
    identify $name
    select clear
}

proc pin {name layer index x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make $index
}
proc tag {name layer x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
}

# Rf array: dummy, R1, R3, R2, R4, dummy. Outputs leave at the top, inputs at
# the bottom, and the mid nodes rn and rp cross over on metal2.
set rf_l 21.2
place [device sky130_fd_pr__res_high_po_0p69 l $rf_l nx 6 guard 1] rf 0 0
proc column {k} { return [expr {-2.925 + 1.17 * $k}] }

# Level shunts at the ends, lead MIMs side by side under the array. lead_p is
# mirrored so that both bottom-plate tabs face the middle.
set shunt [device sky130_fd_pr__nfet_01v8_lvt w 2 l 0.5 nf 1 guard 1 topc 0]
place $shunt shunt_n -4.2 -15.6
place $shunt shunt_p 4.2 -15.6
set lead [device sky130_fd_pr__cap_mim_m3_1 w 2.2 l 2.2]
place $lead lead_n -2.2 -19.4
place $lead lead_p 2.2 -19.4 h

# Substrate ties on the ring sides, dummies shorted to them
foreach side {-1 1} {
    rect viali [expr {$side * 3.75}] -12.0 [expr {$side * 3.92}] 12.0
    rect m1 [expr {$side * 3.72}] -12.06 [expr {$side * 3.95}] 12.06
    foreach y {10.3 -11.8} {
        rect m1 [expr {$side * 2.63}] $y [expr {$side * 3.95}] [expr {$y + 1.5}]
    }
}
# Straps from the shunt rings up into the array ring's bottom li, which lies
# 2.56 to 2.73 um beyond the resistor body's end
set ring_li [expr {-$rf_l / 2.0 - 2.6}]
rect locali -3.6 -13.95 -3.3 $ring_li
rect locali 3.3 -13.95 3.6 $ring_li

# Outputs run down the outer sides to the shunt drains and lead top plates
foreach k {1 2} side {-1 1} {
    set x [column $k]
    set inner [expr {$side * 4.4}]
    set outer [expr {$side * 4.8}]
    rect m1 [expr {$x - 0.295}] 12.1 [expr {$x + 0.295}] 14.5
    rect m1 $x 13.6 $outer 14.0
    rect m1 $inner -15.0 $outer 14.0
    stack [expr {$side * 4.6}] -13.3 4
    rect m4 $inner -19.6 $outer -13.05
    rect m4 [expr {$side * 3.7}] -19.6 $outer -19.2
}

# rn from the bottom of R1 to the top of R2, rp from R3 to R4
foreach from {1 2} to {3 4} y {9.3 8.5} {
    set x1 [column $from]
    set x2 [column $to]
    rect via1 [expr {$x1 - 0.15}] -11.7 [expr {$x1 + 0.15}] -10.4
    rect via1 [expr {$x2 - 0.15}] 10.4 [expr {$x2 + 0.15}] 11.7
    rect m2 [expr {$x1 - 0.15}] -11.75 [expr {$x1 + 0.15}] [expr {$y + 0.15}]
    rect m2 [expr {$x1 - 0.15}] [expr {$y - 0.15}] [expr {$x2 + 0.15}] [expr {$y + 0.15}]
    rect m2 [expr {$x2 - 0.15}] [expr {$y - 0.15}] [expr {$x2 + 0.15}] 11.75
}
tag rn m2 [column 1] 0
tag rp m2 [column 2] 0

# Inputs reach the shunt sources and leave through the lead bottom plates
foreach k {3 4} side {-1 1} {
    set x [column $k]
    rect m1 [expr {$x - 0.295}] -15.0 [expr {$x + 0.295}] -12.1
    rect m1 $x -15.0 [expr {$side * 3.92}] -14.7
    set tap [expr {$side * 1.75}]
    stack $tap -14.95 3
    rect m3 [expr {$tap - 0.2}] -21.5 [expr {$tap + 0.2}] -14.95
}

# vlevel on metal2 between the shunt gates
foreach side {-1 1} {
    set x [expr {$side * 4.2}]
    rect m1 [expr {$x - 0.23}] -17.65 [expr {$x + 0.23}] -16.605
    rect via1 [expr {$x - 0.15}] -17.55 [expr {$x + 0.15}] -17.25
}
rect m2 -4.45 -17.6 4.45 -17.2

pin inp m3 1 -1.95 -21.5 -1.55 -21.1
pin inn m3 2 1.55 -21.5 1.95 -21.1
pin outp m1 3 [expr {[column 2] - 0.295}] 14.1 [expr {[column 2] + 0.295}] 14.5
pin outn m1 4 [expr {[column 1] - 0.295}] 14.1 [expr {[column 1] + 0.295}] 14.5
pin vlevel m2 5 -0.2 -17.6 0.2 -17.2
pin vss m1 6 -3.95 -1.0 -3.72 1.0

gds write feedback
quit -noprompt
