# Drawing procedures of the two upper levels, devglass_amp and devglass,
# sourced by their scripts. Coordinates in um.

proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um \
        [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    paint $layer
}
proc hwire {layer x1 x2 y {w 0.3}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {$y - $h}] [expr {max($x1, $x2) + $h}] [expr {$y + $h}]
}
proc vwire {layer x y1 y2 {w 0.3}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2) - $h}] [expr {$x + $h}] [expr {max($y1, $y2) + $h}]
}
proc via {type x y} {
    switch $type {
        mcon { set cut 0.17; set pads {li 0.17 m1 0.29} ; set type viali }
        via1 { set cut 0.26; set pads {m1 0.32 m2 0.32} }
        via2 { set cut 0.28; set pads {m2 0.38 m3 0.5} }
        via3 { set cut 0.32; set pads {m3 0.5 m4 0.5} }
    }
    foreach {layer size} $pads {
        set h [expr {$size / 2.0}]
        rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }
    set h [expr {$cut / 2.0}]
    rect $type [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}
# Vias from layer index from up to to: 0 li, 1 m1, 2 m2, 3 m3, 4 m4
proc stack {x y from to} {
    set vias {mcon via1 via2 via3}
    for {set i $from} {$i < $to} {incr i} { via [lindex $vias $i] $x $y }
}
proc place {cell name x y {orient 0}} {
    box values 0 0 0 0
    getcell $cell $orient child 0 0 parent ${x}um ${y}um
    identify $name
    select clear
}
proc pin {name layer index x1 y1 x2 y2 {use signal}} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make $index
    port $name use $use
}
# A label on an inner net needs metal of this cell under it
proc tag {name layer x y} {
    rect $layer [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
}
