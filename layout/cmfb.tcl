# cmfb: sense network, error pair and loads under the vcmfb bypass MIM
load cmfb

proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um \
        [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    paint $layer
}

# Wires of width w along x (hwire) or y (vwire), ends included
proc hwire {layer x1 x2 y {w 0.3}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {$y - $h}] [expr {max($x1, $x2) + $h}] [expr {$y + $h}]
}
proc vwire {layer x y1 y2 {w 0.3}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2) - $h}] [expr {$x + $h}] [expr {max($y1, $y2) + $h}]
}

# Contact of minimum size with its metal pads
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
proc stack {x y from to} {
    set vias {mcon via1 via2 via3}
    for {set i $from} {$i < $to} {incr i} { via [lindex $vias $i] $x $y }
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

# Substrate tap strip (vertical), with its metal1
proc tap {x y1 y2} {
    rect pwell [expr {$x - 0.4}] [expr {$y1 - 0.5}] [expr {$x + 0.4}] [expr {$y2 + 0.5}]
    rect psd [expr {$x - 0.085}] [expr {$y1 - 0.13}] [expr {$x + 0.085}] [expr {$y2 + 0.13}]
    rect psc [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
    rect li [expr {$x - 0.085}] [expr {$y1 - 0.08}] [expr {$x + 0.085}] [expr {$y2 + 0.08}]
    rect viali [expr {$x - 0.085}] [expr {$y1 + 0.1}] [expr {$x + 0.085}] [expr {$y2 - 0.1}]
    rect m1 [expr {$x - 0.115}] [expr {$y1 + 0.04}] [expr {$x + 0.115}] [expr {$y2 - 0.04}]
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

# C3: vcmfb over vdd, three 30 x 30 units covering the devices. Mirrored so
# that the bottom-plate tabs sit on the left and vcmfb can leave on the right.
place [device sky130_fd_pr__cap_mim_m3_1 w 30 l 30 ny 3] bypass 0 0 h

# Right plate margin, where vdd comes up to the bottom plate
rect m3 15.93 -46.5 16.8 -16.8

# Devices
set px 1.5
set py -36
set tx $px
set ty -29.5
set sx 11.0
set sy -24.5
set rx [expr {$px + 5.85}]
set ry -13.8
set mx $rx
set my 1.5
place [device sky130_fd_pr__res_high_po_0p35 l 48 nx 6 guard 1] sense -12 -19.25
set lead [device sky130_fd_pr__cap_mim_m3_1 w 5 l 5]
place $lead lead_p -10.5 -51.6
place $lead lead_n -3.5 -51.6 h
place [device sky130_fd_pr__nfet_01v8_lvt w 2 l 0.15 nf 20 guard 0] pair $px $py
place [device sky130_fd_pr__nfet_01v8 w 2 l 0.5 nf 4 guard 1 botc 0] tail $tx $ty
set load [device sky130_fd_pr__pfet_01v8_lvt w 2 l 0.5 nf 2 guard 1 botc 0]
place $load load_dummy 11.5 -32.5
place $load load_vcmfb 11.5 -39.5
place [device sky130_fd_pr__pfet_01v8 w 2 l 0.5 nf 1 guard 1 botc 0] ref_source $sx $sy
place [device sky130_fd_pr__res_high_po_0p35 l 17.3 guard 1] ref_drop $rx $ry
place [device sky130_fd_pr__nfet_01v8_lvt w 1.2 l 0.15 nf 1 guard 1 botc 0] replica $mx $my

# Sense resistors: dummy, R1a, R2a, R2b, R1b, dummy, 48 um segments
proc column {k} { return [expr {-14.075 + 0.83 * $k}] }
set top_lo 4.695
set top_hi 6.8
set bottom_lo -45.3
set bottom_hi -43.195
foreach strip {-14.815 -9.185} {
    rect viali [expr {$strip - 0.085}] -45.2 [expr {$strip + 0.085}] 6.7
    rect m1 [expr {$strip - 0.115}] -45.3 [expr {$strip + 0.115}] 6.8
}
foreach k {0 5} strip {-14.815 -9.185} {
    foreach y1 [list $top_lo $bottom_lo] y2 [list $top_hi $bottom_hi] {
        rect m1 [column $k] $y1 $strip $y2
    }
}
rect m1 [column 2] 5.0 [column 3] 6.5
foreach k {1 4} { via via1 [column $k] 5.75 }
hwire m2 [column 1] [column 4] 5.75 0.32

# cm from the bottom of R2b and R1b to the pair gates
rect m1 [expr {[column 3] - 0.125}] -45.3 [expr {[column 4] + 0.125}] -44.0
vwire m1 [column 4] -45.3 -46.65
hwire m1 [column 4] [expr {$px - 5.85}] -46.65
vwire m1 [expr {$px - 5.85}] -46.65 [expr {$py - 1.9}]

# Lead MIMs share one bottom plate (cm)
rect m3 -7.1 -54.3 -6.9 -48.9
rect m4 -7.57 -54.24 -6.43 -48.96
rect m3 -7.3 -48.9 -6.7 -48.2
via via2 -7.0 -48.5
vwire m2 -7.0 -48.5 -46.65 0.32
via via1 -7.0 -46.65

# Outputs: outp to the lead_p top plate on the left, outn to lead_n on the right
vwire m1 [column 1] -45.3 -51.6 0.25
hwire m1 [column 1] -15.5 -51.6
stack -15.5 -51.6 1 4
hwire m4 -15.5 -13.0 -51.6 0.4
vwire m1 [column 2] -45.3 -48.2 0.25
hwire m1 [column 2] 1.4 -48.2
vwire m1 1.4 -48.2 -51.6
stack 1.4 -51.6 1 4
hwire m4 1.4 -1.0 -51.6 0.4

# Error pair: units D A B B A A B B A D of two fingers each
set kinds {D A B B A A B B A D}
proc finger {i} { return [expr {-4.56 + 0.48 * $i}] }
proc diffusion {i} { return [expr {-4.8 + 0.48 * $i}] }
rect pwell [expr {$px - 7.6}] [expr {$py - 4.0}] [expr {$px + 7.3}] [expr {$py + 4.5}]
for {set i 2} {$i < 18} {incr i} {
    set kind [lindex $kinds [expr {$i / 2}]]
    set x [expr {$px + [finger $i]}]
    set odd [expr {$i % 2}]
    set sign [expr {$odd ? 1 : -1}]
    set pad [expr {$py + $sign * 1.39}]
    if {$kind eq "A"} {
        rect m1 [expr {$x - 0.145}] $pad [expr {$x + 0.145}] [expr {$py + $sign * 2.05}]
    } else {
        rect li [expr {$x - 0.165}] [expr {$py + $sign * 1.36}] [expr {$x + 0.165}] [expr {$py + $sign * 2.75}]
        rect m1 [expr {$x - 0.145}] $pad [expr {$x + 0.145}] [expr {$py + $sign * 1.5}]
    }
}
hwire m1 [expr {$px - 6.0}] [expr {$px + [finger 17] + 0.145}] [expr {$py + 1.9}]
hwire m1 [expr {$px - 6.0}] [expr {$px + [finger 16] + 0.145}] [expr {$py - 1.9}]
vwire m1 [expr {$px - 5.85}] [expr {$py - 1.9}] [expr {$py + 1.9}]
hwire li [expr {$px + [finger 5] - 0.165}] [expr {$px + 5.85}] [expr {$py + 2.6}]
hwire li [expr {$px + [finger 4] - 0.165}] [expr {$px + 5.85}] [expr {$py - 2.6}]
vwire li [expr {$px + 5.85}] [expr {$py - 2.6}] [expr {$py + 2.6}]

# Dummy units: gates, drains and sources on etail
rect m1 [expr {$px + [diffusion 0] - 0.115}] [expr {$py + 1.0}] [expr {$px + [diffusion 2] + 0.115}] [expr {$py + 1.39}]
rect m1 [expr {$px + [diffusion 0] - 0.115}] [expr {$py - 1.39}] [expr {$px + [diffusion 1] + 0.115}] [expr {$py - 1.0}]
rect m1 [expr {$px + [diffusion 19] - 0.115}] [expr {$py + 1.0}] [expr {$px + [diffusion 20] + 0.115}] [expr {$py + 1.39}]
rect m1 [expr {$px + [diffusion 18] - 0.115}] [expr {$py - 1.39}] [expr {$px + [diffusion 20] + 0.115}] [expr {$py - 1.0}]

# Drains and sources on metal2: A drains up to dummy, B drains down to vcmfb,
# sources up to etail
set rails [dict create dummy [expr {$py + 3.25}] vcmfb [expr {$py - 3.25}] etail [expr {$py + 3.95}]]
for {set i 2} {$i <= 18} {incr i} {
    set x [expr {$px + [diffusion $i]}]
    if {$i % 2 == 0} {
        set net etail
    } else {
        set net [expr {[lindex $kinds [expr {$i / 2}]] eq "A" ? "dummy" : "vcmfb"}]
    }
    rect via1 [expr {$x - 0.13}] [expr {$py - 0.8}] [expr {$x + 0.13}] [expr {$py + 0.8}]
    set y [dict get $rails $net]
    rect m2 [expr {$x - 0.13}] [expr {$py - 0.8}] [expr {$x + 0.13}] $y
    via via1 $x $y
}
hwire m1 [expr {$px + [diffusion 3]}] [expr {$px + 4.75}] [dict get $rails dummy]
hwire m1 [expr {$px + [diffusion 5]}] [expr {$px + 5.0}] [dict get $rails vcmfb]
hwire m1 [expr {$px + [diffusion 2]}] [expr {$px + [diffusion 18]}] [dict get $rails etail]

# Pair taps
tap [expr {$px - 7.0}] [expr {$py - 1.5}] [expr {$py + 1.5}]
tap [expr {$px + 6.7}] [expr {$py - 1.5}] [expr {$py + 1.5}]

# Tail: gates to vbn, drains down to etail, sources to its ring
rect m1 [expr {$tx - 1.415}] [expr {$ty + 1.005}] [expr {$tx + 3.0}] [expr {$ty + 1.235}]
via via1 [expr {$tx + 3.0}] [expr {$ty + 1.12}]
hwire m2 [expr {$tx + 3.0}] 17.6 [expr {$ty + 1.12}]
foreach x {-0.79 0.79} {
    rect m1 [expr {$tx + $x - 0.115}] [expr {$ty - 1.155}] [expr {$tx + $x + 0.115}] [dict get $rails etail]
}
foreach x {-1.58 0 1.58} {
    rect li [expr {$tx + $x - 0.085}] [expr {$ty - 1.545}] [expr {$tx + $x + 0.085}] [expr {$ty - 1.095}]
}

# Diode loads: gate strip tied to the drain, sources to the vdd ring
foreach {lx ly net} [list 11.5 -32.5 dummy 11.5 -39.5 vcmfb] {
    rect m1 [expr {$lx - 0.625}] [expr {$ly + 1.025}] [expr {$lx + 0.625}] [expr {$ly + 1.255}]
    rect m1 [expr {$lx - 0.115}] [expr {$ly + 0.82}] [expr {$lx + 0.115}] [expr {$ly + 1.025}]
    foreach x {-0.79 0.79} {
        rect li [expr {$lx + $x - 0.085}] [expr {$ly - 1.57}] [expr {$lx + $x + 0.085}] [expr {$ly - 1.12}]
    }
    set y [dict get $rails $net]
    set start [expr {$net eq "dummy" ? $px + 4.75 : $px + 5.0}]
    via via1 $start $y
    hwire m2 $start $lx $y 0.32
    via via1 $lx $y
    via mcon [expr {$lx + 1.36}] $ly
    hwire m1 [expr {$lx + 1.36}] 16.35 $ly
    stack 16.35 $ly 1 3
}

# vcmfb leaves on the right and climbs to the C3 top plate
rect m1 11.5 -38.475 17.5 -38.245
stack 17.5 -38.36 1 4
hwire m4 15.2 17.5 -38.36 0.5

# Reference: M6 feeds ref, R3 drops to replica, M7 is the replica diode
rect m1 [expr {$sx + 0.28}] [expr {$sy - 1.95}] [expr {$sx + 0.51}] [expr {$sy - 1.18}]
hwire m1 $rx [expr {$sx + 0.395}] [expr {$sy - 1.8}]
vwire m1 $rx [expr {$ry - 10.7}] [expr {$py + 2.6}] 0.25
via mcon $rx [expr {$py + 2.6}]
rect li [expr {$sx - 0.48}] [expr {$sy - 1.57}] [expr {$sx - 0.31}] [expr {$sy - 1.12}]
rect m1 [expr {$sx - 0.23}] [expr {$sy + 1.025}] 17.75 [expr {$sy + 1.255}]
via mcon [expr {$sx + 0.965}] [expr {$sy - 0.25}]
hwire m1 [expr {$sx + 0.965}] 16.35 [expr {$sy - 0.25}]
stack 16.35 [expr {$sy - 0.25}] 1 3
rect li [expr {$rx - 0.8}] [expr {$ry + 10.8}] [expr {$rx - 0.63}] $my
rect m1 [expr {$rx - 0.125}] [expr {$ry + 10.6}] [expr {$rx + 0.125}] [expr {$my - 1.1}]
rect m1 [expr {$rx - 0.125}] [expr {$my - 1.4}] [expr {$mx + 0.335}] [expr {$my - 1.1}]
rect m1 [expr {$mx + 0.105}] [expr {$my - 1.4}] [expr {$mx + 0.335}] [expr {$my - 0.7}]
rect m1 $mx [expr {$my + 0.605}] [expr {$mx + 0.335}] [expr {$my + 0.835}]
rect m1 [expr {$mx + 0.105}] [expr {$my + 0.445}] [expr {$mx + 0.335}] [expr {$my + 0.835}]
rect li [expr {$mx - 0.305}] [expr {$my - 1.145}] [expr {$mx - 0.135}] [expr {$my - 0.695}]
via mcon $mx [expr {$my + 1.23}]

# vss: sense ring, a spine under the pair, the tail ring and the top rail
hwire m2 -9.185 17.6 -43.5
via via1 -9.185 -43.5
vwire m1 [expr {$px + 6.7}] [expr {$py - 1.4}] -43.5 0.23
via via1 [expr {$px + 6.7}] -43.5
vwire m2 [expr {$px - 7.0}] -43.5 $ty
via via1 [expr {$px - 7.0}] -43.5
rect m1 [expr {$px - 7.115}] -43.5 [expr {$px - 6.885}] [expr {$py - 1.4}]
hwire m2 [expr {$px - 7.0}] [expr {$tx - 2.15}] $ty
via via1 [expr {$tx - 2.15}] $ty
via mcon [expr {$tx - 2.15}] $ty
vwire m1 -9.185 6.8 9.0 0.23
hwire m1 -9.185 $mx 9.0
vwire m1 $mx [expr {$my + 1.23}] 9.0

# Labels and ports
tag cm m1 -8.0 -46.65
tag etail m1 $px [dict get $rails etail]
tag dummy m1 $px [dict get $rails dummy]
tag ref m1 $rx -30.0
tag replica m1 $rx -1.5
pin vdd m3 1 15.95 -21.0 16.78 -20.0
pin vss m2 2 17.25 -43.65 17.75 -43.35
pin outp m1 3 -15.0 -51.75 -14.5 -51.45
pin outn m1 4 0.0 -48.35 0.5 -48.05
pin vcmfb m4 5 17.25 -38.61 17.75 -38.11
pin vbn m2 6 17.25 [expr {$ty + 0.97}] 17.75 [expr {$ty + 1.27}]
pin vbp m1 7 17.25 -23.475 17.75 -23.245

gds write cmfb
quit -noprompt
