# limiter: diode-connected nfets across the outputs, ABBA in one row
load limiter

proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um \
        [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    paint $layer
}
proc via1 {x y} {
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
proc pin {name layer index x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make $index
}

# One 16 um finger a device, gate contact on top
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__nfet_01v8 scratch w 16 l 0.15 nf 1 guard 1 topc 1 botc 0
set finger [instance list celldef scratch]
select cell scratch
delete

# M1 (outp diode) outside, M2 (outn diode) inside. The drain column of each
# finger is joined to its gate pad, and the outer pair is mirrored so that the
# row reads the same from either end.
set pitch 2.2
set row {M1a outp outn 0  M2a outn outp 0  M2b outn outp 1  M1b outp outn 1}
set k 0
foreach {name drain source flip} $row {
    set x [expr {$k * $pitch}]
    getcell $finger [expr {$flip ? "h" : "0"}] child 0 0 parent ${x}um 0um
    identify $name
    select clear
    set side [expr {$flip ? -1 : 1}]
    rect m1 [expr {$x + $side * 0.105}] 7.8 [expr {$x + $side * 0.335}] 8.235
    set column($drain,$k) [expr {$x + $side * 0.22}]
    set column($source,$k) [expr {$x - $side * 0.22}]
    incr k
}

# Drains and sources to their bus on metal2
set bus(outp) 4.0
set bus(outn) -4.0
set left [expr {-$pitch / 2}]
set right [expr {3 * $pitch + $pitch / 2}]
foreach key [array names column] {
    lassign [split $key ,] net
    via1 $column($key) $bus($net)
}
foreach net {outp outn} {
    rect m2 $left [expr {$bus($net) - 0.16}] [expr {3 * $pitch + 0.4}] [expr {$bus($net) + 0.16}]
}

# Substrate ties joined under the row
rect locali -0.875 -8.715 [expr {3 * $pitch + 0.875}] -8.545
rect m1 -0.875 -8.76 [expr {3 * $pitch + 0.875}] -8.5
for {set x -0.6} {$x < 3 * $pitch + 0.7} {set x [expr {$x + 0.55}]} {
    rect viali [expr {$x - 0.085}] -8.715 [expr {$x + 0.085}] -8.545
}

pin outp m2 1 $left [expr {$bus(outp) - 0.16}] [expr {$left + 0.4}] [expr {$bus(outp) + 0.16}]
pin outn m2 2 $left [expr {$bus(outn) - 0.16}] [expr {$left + 0.4}] [expr {$bus(outn) + 0.16}]
pin vss m1 3 -0.875 -8.76 -0.4 -8.5

gds write limiter
quit -noprompt
