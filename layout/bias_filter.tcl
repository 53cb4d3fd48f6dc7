# bias_filter: reference mirror, filtered gate lines and their start-up boosts
load bias_filter

proc um {v} { return [format %.3fum [expr {round($v / 0.005) * 0.005}]] }

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# Via tile with its metal pads, centred on (x, y)
proc via {kind x y} {
    lassign [dict get {v1 {via1 0.13 m1 m2 0.16} v2 {via2 0.14 m2 m3 0.19} \
        v3 {via3 0.16 m3 m4 0.2}} $kind] cut half below above pad
    rect $below [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    rect $above [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    rect $cut [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Kit device, one cell per parameter set, placed by its origin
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

# Floorplan: gate centre of each device row, its rail, and the MIM plates below and above
set row_y(n) 82.0
set row_y(p) 104.2
set rail(n) [expr {$row_y(n) - 2.0}]
set rail(p) [expr {$row_y(p) + 2.0}]
set rail_net(n) vss
set rail_net(p) vdd
set bottom 93.6
set top 97.2

# Horizontal tracks on metal1 between the rows: the lower set over the substrate serves
# the nfet row, the upper set over the well the pfet row. vbn runs only in the lower set
# and vbp only in the upper one, each between nets that are quiet against its own rail.
set lower {iref feed vbn sw1 sw2 sw3 en enb vbn_sq vbn_sense vbp_boost vbp_sense vdd}
set upper {vdd en enb vbn_sq vbn_sense vbp_boost vbp_sense vbp pfeed}
foreach net $lower {
    set track(n,$net) [expr {$bottom + 0.9 - 0.7 * [lsearch $lower $net]}]
}
foreach net $upper {
    set track(p,$net) [expr {$top - 0.9 + 0.7 * [lsearch $upper $net]}]
}
set reach {}

# Metal2 from (x, y) to the net's track, in the other set if its own has none
proc stub {x y net side} {
    global track reach
    if {![info exists track($side,$net)]} { set side [expr {$side eq "n" ? "p" : "n"}] }
    via v1 $x $y
    set ty $track($side,$net)
    rect m2 [expr {$x - 0.16}] $y [expr {$x + 0.16}] $ty
    via v1 $x $ty
    dict lappend reach $side,$net $x
}

# Metal2 from (x, y) to the row's rail
proc drop {x y side} {
    global rail
    via v1 $x $y
    rect m2 [expr {$x - 0.16}] $y [expr {$x + 0.16}] $rail($side)
    via v1 $x $rail($side)
}

# Gate pad span: nfet pads face the channel above, pfet pads the channel below
proc pad {side w y} {
    if {$side eq "n"} {
        return [list [expr {$y + $w / 2.0 + 0.16}] [expr {$y + $w / 2.0 + 0.39}]]
    }
    return [list [expr {$y - $w / 2.0 - 0.435}] [expr {$y - $w / 2.0 - 0.205}]]
}

# One-finger transistor with its gate centred on (x, y). A terminal on the row's rail is
# strapped to it, an empty one is wired elsewhere, and bridge ties the drain to the gate.
proc fet {name side w l x y drain gate source {drain_left 1} {bridge 0}} {
    global rail rail_net
    if {$side eq "n"} {
        place $name $x [expr {$y + 0.155}] sky130_fd_pr__nfet_01v8 w $w l $l nf 1 guard 0 topc 1 botc 0
    } else {
        place $name $x [expr {$y - 0.18}] sky130_fd_pr__pfet_01v8 w $w l $l nf 1 guard 0 topc 0 botc 1
    }
    set dir [expr {$drain_left ? -1 : 1}]
    set x_drain [expr {$x + $dir * ($l / 2.0 + 0.145)}]
    set x_source [expr {$x - $dir * ($l / 2.0 + 0.145)}]
    lassign [pad $side $w $y] low high
    set y_gate [expr {($low + $high) / 2}]

    foreach xt [list $x_drain $x_source] net [list $drain $source] {
        if {$net eq $rail_net($side)} {
            rect m1 [expr {$xt - 0.115}] $y [expr {$xt + 0.115}] $rail($side)
        } elseif {$net ne ""} {
            stub $xt $y $net $side
        }
    }
    if {$bridge} {
        rect m1 [expr {$x_drain - 0.115}] $y [expr {$x_drain + 0.115}] [expr {$side eq "n" ? $high : $low}]
        rect m1 [expr {$x_drain + $dir * 0.115}] $low $x $high
    }
    if {$gate eq $rail_net($side)} {
        drop $x $y_gate $side
    } elseif {$gate ne ""} {
        # Short gates take their via beyond the source strip, clear of the drain via
        set x_gate [expr {$l >= 1 ? $x : $x - $dir * ($l / 2.0 + 0.745)}]
        rect m1 $x $low [expr {$x_gate - $dir * 0.16}] $high
        stub $x_gate $y_gate $gate $side
    }
}

# Series stack of 2/0.5 units as one multi-finger device: a dummy shorted to the line at
# the top, the stack with its inner nodes labelled, and a dummy on the rail at the bottom
proc stack {name side x y line nodes} {
    global rail
    set nf [expr {[llength $nodes] + 3}]
    if {$side eq "n"} {
        place $name $x [expr {$y + 0.155}] sky130_fd_pr__nfet_01v8 w 2 l 0.5 nf $nf guard 0 topc 1 botc 0
    } else {
        place $name $x [expr {$y - 0.18}] sky130_fd_pr__pfet_01v8 w 2 l 0.5 nf $nf guard 0 topc 0 botc 1
    }
    lassign [pad $side 2 $y] low high
    set y_gate [expr {($low + $high) / 2}]
    set first [expr {$x - $nf * 0.395}]

    # Line bar over the gates, the top unit's drain and the dummy strapped to it
    rect m1 [expr {$first - 0.115}] $low [expr {$x + ($nf - 3) * 0.395 + 0.23}] $high
    foreach k {0 1} {
        set xk [expr {$first + 0.79 * $k}]
        rect m1 [expr {$xk - 0.115}] $y [expr {$xk + 0.115}] [expr {$side eq "n" ? $high : $low}]
    }
    stub [expr {$x - 0.395}] $y_gate $line $side

    foreach net $nodes k [lrange {2 3 4 5 6 7 8 9 10} 0 [llength $nodes]-1] {
        set xk [expr {$first + 0.79 * $k}]
        box values [um [expr {$xk - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$xk + 0.1}]] [um [expr {$y + 0.1}]]
        label $net c m1
    }
    foreach k [list [expr {$nf - 1}] $nf] {
        set xk [expr {$first + 0.79 * $k}]
        rect m1 [expr {$xk - 0.115}] $y [expr {$xk + 0.115}] $rail($side)
    }
    drop [expr {$x + ($nf - 1) * 0.395}] $y_gate $side
    return [expr {$first + 0.79 * $nf}]
}

# Tap strip with its metal1 rail
proc tap {kind x1 x2 y} {
    lassign [expr {$kind eq "p" ? {psd psc} : {nsd nsc}}] diff cont
    rect $diff $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
    rect $cont [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    rect li [expr {$x1 + 0.12}] [expr {$y - 0.165}] [expr {$x2 - 0.12}] [expr {$y + 0.165}]
    rect mcon [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    rect m1 $x1 [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
}

# Feed units, 2/8: the reference diode M3 split about the mirror outputs
set pitch 9.0
set first 14.5
set units {D M3 M3 M3 M3 M3 M45 M45 M4 M5 M45 M45 M3 M3 M3 M3 M3 D}
foreach unit $units k [lsearch -all $units *] {
    set x [expr {$first + $pitch * $k}]
    set left [expr {$k < 9}]
    switch $unit {
        D   { fet dn$k n 2 8 $x $row_y(n) vss vss vss $left }
        M3  { fet m3_$k n 2 8 $x $row_y(n) "" "" vss $left 1 }
        M4  { fet m4 n 2 8 $x $row_y(n) "" "" sw1 $left; set m4_drain [expr {$x - 4.145}] }
        M5  { fet m5 n 2 8 $x $row_y(n) vbp "" sw2 1 }
        M45 { fet m45_$k n 2 8 $x $row_y(n) vbp_sense "" sw3 $left }
    }
}
set units {D M10 M10 M10 M10 M10 M9 M8 M41 M49 M10 M10 M10 M10 M10 D}
foreach unit $units k [lsearch -all $units *] {
    set x [expr {$first + $pitch * $k}]
    set left [expr {$k < 8}]
    switch $unit {
        D   { fet dp$k p 2 8 $x $row_y(p) vdd vdd vdd $left }
        M10 { fet m10_$k p 2 8 $x $row_y(p) vbn_sq "" vdd $left }
        M9  { fet m9 p 2 8 $x $row_y(p) vbn "" vdd $left }
        M8  { fet m8 p 2 8 $x $row_y(p) "" "" vdd $left 1 }
        M41 { fet m41 p 2 8 $x $row_y(p) vbn_sense "" vdd $left }
        M49 { fet m49 p 2 8 $x $row_y(p) vbp_boost "" vdd $left }
    }
}

# Gate bars over the feed units
proc bar {side from to net at} {
    global pitch first row_y
    lassign [pad $side 2 $row_y($side)] low high
    rect m1 [expr {$first + $pitch * $from - 3.98}] $low [expr {$first + $pitch * $to + 3.98}] $high
    stub [expr {$first + $pitch * $at}] [expr {($low + $high) / 2}] $net $side
}
bar n 1 5 iref 3
bar n 6 11 feed 8
bar n 12 16 iref 14
bar p 1 14 pfeed 14

# M4 drain straight onto the pfeed bar
lassign [pad p 2 $row_y(p)] low high
via v1 $m4_drain $row_y(n)
rect m2 [expr {$m4_drain - 0.16}] $row_y(n) [expr {$m4_drain + 0.16}] [expr {($low + $high) / 2}]
via v1 $m4_drain [expr {($low + $high) / 2}]

# Diode stacks and their one-unit senses
set x [expr {[stack nstack n 177.0 $row_y(n) vbn {n1 n2 n3 n4 n5 n6 n7}] + 1.25}]
fet m40 n 2 0.5 $x $row_y(n) vbn_sense vbn vss
set x_pfet [expr {[stack pstack p 160.0 $row_y(p) vbp {p1 p2 p3 p4 p5 p6 p7 p8 p9}] + 1.25}]
fet m44 p 2 0.5 $x_pfet $row_y(p) vbp_sense vbp vdd

# Enable switches, pulls and boost devices
set x [expr {$x + 1.155}]
foreach {name w l drain gate source} {
    m1 1 0.15 enb en vss
    m6 1 0.15 sw1 en vss
    m7 1 0.15 sw2 en vss
    m51 1 0.15 sw3 en vss
    m12 1 0.15 vbn enb vss
    m15 1 0.15 vbn_sq enb vss
    m43 1 0.15 vbn_sense enb vss
    m50 1 0.15 vbp_boost enb vss
    m48 1 0.5 vbp_boost vbp_sense vss
    m46 0.42 4 vbp vbp_boost vss
    m42 1 0.5 vdd vbn_sense vbn
    m14 2 1 vbn_sq "" vss
} {
    set x [expr {$x + 0.4 + $l / 2.0 + 0.305}]
    fet $name n $w $l $x $row_y(n) $drain $gate $source 1 [expr {$name eq "m14"}]
    set x [expr {$x + $l / 2.0 + ($l >= 1 ? 0.26 : 0.905)}]
}
set end(n) [expr {$x + 0.5}]
set x [expr {$x_pfet + 1.155}]
foreach {name w l drain gate} {
    m2 2 0.15 enb en
    m11 1 0.15 pfeed en
    m13 1 0.15 vbp en
    m47 1 0.15 vbp_sense en
} {
    set x [expr {$x + 0.4 + $l / 2.0 + 0.305}]
    fet $name p $w $l $x $row_y(p) $drain $gate vdd
    set x [expr {$x + $l / 2.0 + 0.905}]
}
set end(p) [expr {$x + 0.5}]

# Rails and well
tap p 0.5 $end(n) $rail(n)
tap n 0.5 $end(p) $rail(p)
rect nwell 0.2 [expr {$top - 1.3}] [expr {$end(p) + 0.3}] [expr {$rail(p) + 0.6}]

# R1: twelve 40 um segments in series, free ends at the top
set res_x 222.0
set res_y 60.0
place r1 $res_x $res_y sky130_fd_pr__res_high_po_0p35 l 40 nx 12 guard 1
for {set k 0} {$k < 11} {incr k} {
    set xa [expr {$res_x + 0.83 * ($k - 5.5)}]
    set yb [expr {$k % 2 ? $res_y + 21.5 : $res_y - 21.5}]
    rect m1 [expr {$xa - 0.125}] $yb [expr {$xa + 0.955}] [expr {$yb + ($k % 2 ? 0.55 : -0.55)}]
}
stub [expr {$res_x - 0.83 * 5.5}] [expr {$res_y + 21.0}] iref n
stub [expr {$res_x + 0.83 * 5.5}] [expr {$res_y + 21.0}] feed n

# Jumpers between the track sets
foreach net {en enb vbn_sq vbn_sense vbp_boost vbp_sense} k {0 1 2 3 4 5} {
    set x [expr {3.5 + 0.75 * $k}]
    via v1 $x $track(n,$net)
    stub $x $track(n,$net) $net p
    dict lappend reach n,$net $x
}
set x [expr {3.5 + 0.75 * 7}]
via v1 $x $rail(p)
stub $x $rail(p) vdd n
via v1 $x $track(p,vdd)
dict lappend reach p,vdd $x $end(p)

# MIM arrays: C1 and C3 on a vss bottom plate below the channel, C2 on a vdd one above
proc col_x {i} { return [expr {15.2 + 33.06 * $i}] }
proc row_y {j} {
    global top
    return [expr {$j < 3 ? 15.2 + 31.6 * $j : $top + 15.2 + 31.6 * ($j - 3)}]
}
proc mim {name col row nx ny} {
    set x [expr {[col_x $col] - 15.2 + ($nx * 33.06 - 1.2) / 2}]
    set y [expr {[row_y $row] - 15.2 + ($ny * 31.6 - 1.2) / 2}]
    place $name $x $y sky130_fd_pr__cap_mim_m3_1 w 30 l 30 nx $nx ny $ny bconnect 0
}
mim c1 0 0 7 3
mim c1_end 7 0 1 1
mim c3 7 1 1 2
mim c2 0 3 7 3
mim c2_end 7 5 1 1
set right [expr {[col_x 7] + 16.66}]
set ceiling [expr {$top + 93.6}]
set last [col_x 7]
rect m3 0 0 $right $bottom
rect m3 -2.0 $top $right [expr {$ceiling + 2.0}]

# Bottom plates to the rails. No via2 may sit under capm, so these go between columns.
foreach col {0 2 3} {
    set x [expr {[col_x $col] + 16.4}]
    foreach side {n p} {
        via v1 $x $rail($side)
        rect m2 [expr {$x - 0.19}] [expr {$rail($side) - 0.19}] [expr {$x + 0.79}] [expr {$rail($side) + 0.19}]
        via v2 [expr {$x + 0.6}] $rail($side)
    }
}

# Top plates: C1 columns joined under the array, C2 columns between its two upper rows
set seam [expr {([row_y 4] + [row_y 5]) / 2}]
rect m4 [expr {[col_x 0] - 0.26}] -0.95 [expr {$last + 0.26}] -0.4
rect m4 [expr {$last - 0.26}] -0.95 [expr {$last + 0.26}] 1.0
rect m4 0.7 [expr {$bottom + 0.4}] [expr {[col_x 0] + 0.26}] [expr {$bottom + 0.95}]
rect m4 [expr {$last - 0.26}] [expr {$bottom + 0.4}] [expr {$last + 2.75}] [expr {$bottom + 0.95}]

# vss shield along the channel
set from [expr {[col_x 0] + 0.61}]
set to [expr {[col_x 6] + 16.64}]
rect m4 $from [expr {$bottom + 0.9}] $to [expr {$bottom + 1.4}]
for {set col 0} {$col < 7} {incr col} {
    set x [expr {[col_x $col] + 16.4}]
    rect m4 [expr {$x - 0.24}] [expr {$bottom - 0.5}] [expr {$x + 0.24}] [expr {$bottom + 1.4}]
}

# Magic gives each plate edge a fringe to the substrate even over its own bottom plate,
# which on C2 would tie vbp to vss. A vdd metal4 fill on the C2 bottom-plate contacts
# surrounds the C2 plates, strips and bars and takes that fringe instead.
rect m4 -1.6 $top [expr {$right - 0.2}] [expr {$ceiling + 1.6}]
rect m4 [expr {[col_x 0] + 0.66}] [expr {$bottom + 2.2}] $to $top
proc clear {x1 y1 x2 y2} {
    box values [um [expr {$x1 - 0.4}]] [um [expr {$y1 - 0.4}]] [um [expr {$x2 + 0.4}]] [um [expr {$y2 + 0.4}]]
    erase m4
}
foreach row {3 4 5} {
    foreach col [expr {$row == 5 ? {0 1 2 3 4 5 6 7} : {0 1 2 3 4 5 6}}] {
        set x [col_x $col]
        set y [row_y $row]
        clear [expr {$x - 14.805}] [expr {$y - 14.805}] [expr {$x + 14.805}] [expr {$y + 14.805}]
    }
}
for {set col 0} {$col < 7} {incr col} {
    set x [col_x $col]
    clear [expr {$x - 0.26}] [expr {$top - 0.6}] [expr {$x + 0.26}] [expr {$ceiling + 0.6}]
}
clear [expr {[col_x 0] - 0.26}] [expr {$seam - 0.3}] [expr {$last + 0.26}] [expr {$seam + 0.3}]
clear 2.2 [expr {$top - 0.95}] [expr {[col_x 0] + 0.26}] [expr {$top - 0.4}]
rect m4 [expr {[col_x 0] - 0.26}] [expr {$seam - 0.3}] [expr {$last + 0.26}] [expr {$seam + 0.3}]
rect m4 [expr {$last - 0.26}] [expr {$seam - 0.3}] [expr {$last + 0.26}] [expr {$seam + 1.4}]
rect m4 2.2 [expr {$top - 0.95}] [expr {[col_x 0] + 0.26}] [expr {$top - 0.4}]

# Line contacts up to the top plates, on metal3 islands 1.2 um clear of the bottom plates
proc lift {x net side} {
    global bottom top track reach
    set y2 [expr {$side eq "n" ? $bottom + 1.55 : $bottom + 2.05}]
    set y3 [expr {$side eq "n" ? $bottom + 2.05 : $bottom + 1.55}]
    set ty $track($side,$net)
    via v1 $x $ty
    rect m2 [expr {$x - 0.16}] $ty [expr {$x + 0.16}] $y2
    dict lappend reach $side,$net $x
    via v2 $x $y2
    via v3 $x $y3
    rect m3 [expr {$x - 0.3}] [expr {$bottom + 1.3}] [expr {$x + 0.3}] [expr {$bottom + 2.3}]
    if {$side eq "p"} {
        rect m4 [expr {$x - 0.25}] [expr {$y3 - 0.2}] [expr {$x + 0.25}] [expr {$top - 0.4}]
    } else {
        rect m4 [expr {$x - 0.25}] [expr {$bottom + 0.4}] [expr {$x + 0.25}] [expr {$y3 + 0.2}]
    }
}
lift 1.0 vbn n
lift 2.5 vbp p
lift [expr {$last + 2.5}] feed n

# Tracks
dict for {key xs} $reach {
    lassign [split $key ,] side net
    set y $track($side,$net)
    rect m1 [expr {[tcl::mathfunc::min {*}$xs] - 0.16}] [expr {$y - 0.16}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.16}] [expr {$y + 0.16}]
}

# Ports in schematic order, then the inner nets
proc pin {net x y {index 0}} {
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $net c m1
    if {$index} { port make $index }
}
proc track_pin {net {index 0}} {
    global track reach
    set side [expr {[info exists track(n,$net)] ? "n" : "p"}]
    pin $net [expr {[tcl::mathfunc::min {*}[dict get $reach $side,$net]] + 0.4}] $track($side,$net) $index
}
pin vdd 1.0 $rail(p) 1
pin vss 1.0 $rail(n) 2
foreach net {iref en vbn vbp vbn_sq} index {3 4 5 6 7} {
    track_pin $net $index
}
foreach net {feed pfeed sw1 sw2 sw3 enb vbn_sense vbp_sense vbp_boost} {
    track_pin $net
}

gds write bias_filter
quit -noprompt
