v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 -360 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -200 -320 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -200 -280 0 0 {name=p4 lab=inn}
C {devices/ipin.sym} -200 -240 0 0 {name=p5 lab=vbn_sq}
C {devices/ipin.sym} -200 -200 0 0 {name=p6 lab=en}
C {devices/opin.sym} -200 -160 0 0 {name=p7 lab=clk}
T {The inputs are AC coupled and biased from vbn_sq. DC coupled, the lvt pair left the tail
in triode at a 0.55 V input common mode, and the amplifier offset moved the duty cycle.
A push-pull output stage gives equal rise and fall currents, which holds the duty near 50 %.
M16 to M19 switch in a quarter of the mirror current behind clk, a few mV of hysteresis,
so that clk rests at a rail instead of the NAND threshold when the oscillator is dead.} -200 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -400 0 0 {name=C1 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -430 0 1 {name=p8 lab=inp}
C {devices/lab_pin.sym} 0 -370 0 1 {name=p9 lab=gate_p}
T {100 fF, top plate on inp} -40 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 -400 0 0 {name=C2 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 260 -430 0 1 {name=p10 lab=inn}
C {devices/lab_pin.sym} 260 -370 0 1 {name=p11 lab=gate_n}
T {100 fF, top plate on inn} 220 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 520 -400 0 0 {name=R1
L=180
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 520 -430 0 1 {name=p12 lab=gate_p}
C {devices/lab_pin.sym} 520 -370 0 1 {name=p13 lab=vbn_sq}
C {devices/lab_pin.sym} 500 -400 0 0 {name=p14 lab=vss}
T {200 k, corner near 8 MHz} 480 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 780 -400 0 0 {name=R2
L=180
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 780 -430 0 1 {name=p15 lab=gate_n}
C {devices/lab_pin.sym} 780 -370 0 1 {name=p16 lab=vbn_sq}
C {devices/lab_pin.sym} 760 -400 0 0 {name=p17 lab=vss}
T {200 k, corner near 8 MHz} 740 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 -400 0 0 {name=M1
L=0.15
W=4
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1060 -430 0 1 {name=p18 lab=drain_p}
C {devices/lab_pin.sym} 1020 -400 0 0 {name=p19 lab=gate_p}
C {devices/lab_pin.sym} 1060 -370 0 1 {name=p20 lab=tail}
C {devices/lab_pin.sym} 1060 -400 0 1 {name=p21 lab=vss}
T {small pair, about 10 fF at inp} 1000 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 -400 0 0 {name=M2
L=0.15
W=4
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1320 -430 0 1 {name=p22 lab=drain_n}
C {devices/lab_pin.sym} 1280 -400 0 0 {name=p23 lab=gate_n}
C {devices/lab_pin.sym} 1320 -370 0 1 {name=p24 lab=tail}
C {devices/lab_pin.sym} 1320 -400 0 1 {name=p25 lab=vss}
T {small pair, about 10 fF at inn} 1260 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -140 0 0 {name=M0
L=1
W=8
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 -170 0 1 {name=p26 lab=tail}
C {devices/lab_pin.sym} -20 -140 0 0 {name=p27 lab=vbn_sq}
C {devices/lab_pin.sym} 20 -110 0 1 {name=p28 lab=vss}
C {devices/lab_pin.sym} 20 -140 0 1 {name=p29 lab=vss}
T {4 units of vbn_sq, 40 uA} -40 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 -140 0 0 {name=M3
L=0.3
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 280 -170 0 1 {name=p30 lab=vdd}
C {devices/lab_pin.sym} 240 -140 0 0 {name=p31 lab=drain_p}
C {devices/lab_pin.sym} 280 -110 0 1 {name=p32 lab=drain_p}
C {devices/lab_pin.sym} 280 -140 0 1 {name=p33 lab=vdd}
T {diode load} 220 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 -140 0 0 {name=M4
L=0.3
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 540 -170 0 1 {name=p34 lab=vdd}
C {devices/lab_pin.sym} 500 -140 0 0 {name=p35 lab=drain_n}
C {devices/lab_pin.sym} 540 -110 0 1 {name=p36 lab=drain_n}
C {devices/lab_pin.sym} 540 -140 0 1 {name=p37 lab=vdd}
T {diode load} 480 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 -140 0 0 {name=M5
L=0.3
W=4
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 800 -170 0 1 {name=p38 lab=vdd}
C {devices/lab_pin.sym} 760 -140 0 0 {name=p39 lab=drain_p}
C {devices/lab_pin.sym} 800 -110 0 1 {name=p40 lab=compare}
C {devices/lab_pin.sym} 800 -140 0 1 {name=p41 lab=vdd}
T {pull-up, 2x M3} 740 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 -140 0 0 {name=M6
L=0.3
W=4
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1060 -170 0 1 {name=p42 lab=vdd}
C {devices/lab_pin.sym} 1020 -140 0 0 {name=p43 lab=drain_n}
C {devices/lab_pin.sym} 1060 -110 0 1 {name=p44 lab=mirror}
C {devices/lab_pin.sym} 1060 -140 0 1 {name=p45 lab=vdd}
T {2x M4} 1000 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -140 0 0 {name=M7
L=0.3
W=2
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1320 -170 0 1 {name=p46 lab=mirror}
C {devices/lab_pin.sym} 1280 -140 0 0 {name=p47 lab=mirror}
C {devices/lab_pin.sym} 1320 -110 0 1 {name=p48 lab=vss}
C {devices/lab_pin.sym} 1320 -140 0 1 {name=p49 lab=vss}
T {mirror diode} 1260 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 120 0 0 {name=M8
L=0.3
W=2
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 90 0 1 {name=p50 lab=compare}
C {devices/lab_pin.sym} -20 120 0 0 {name=p51 lab=mirror}
C {devices/lab_pin.sym} 20 150 0 1 {name=p52 lab=vss}
C {devices/lab_pin.sym} 20 120 0 1 {name=p53 lab=vss}
T {pull-down, equal to M5} -40 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 120 0 0 {name=M9
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 280 90 0 1 {name=p54 lab=vdd}
C {devices/lab_pin.sym} 240 120 0 0 {name=p55 lab=en}
C {devices/lab_pin.sym} 280 150 0 1 {name=p56 lab=compare}
C {devices/lab_pin.sym} 280 120 0 1 {name=p57 lab=vdd}
T {parks compare high when off} 220 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 120 0 0 {name=M10
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 540 90 0 1 {name=p58 lab=vdd}
C {devices/lab_pin.sym} 500 120 0 0 {name=p59 lab=compare}
C {devices/lab_pin.sym} 540 150 0 1 {name=p60 lab=clk_b}
C {devices/lab_pin.sym} 540 120 0 1 {name=p61 lab=vdd}
T {NAND with en} 480 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 120 0 0 {name=M11
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 800 90 0 1 {name=p62 lab=vdd}
C {devices/lab_pin.sym} 760 120 0 0 {name=p63 lab=en}
C {devices/lab_pin.sym} 800 150 0 1 {name=p64 lab=clk_b}
C {devices/lab_pin.sym} 800 120 0 1 {name=p65 lab=vdd}
T {NAND with en} 740 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 120 0 0 {name=M12
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1060 90 0 1 {name=p66 lab=clk_b}
C {devices/lab_pin.sym} 1020 120 0 0 {name=p67 lab=compare}
C {devices/lab_pin.sym} 1060 150 0 1 {name=p68 lab=nand_mid}
C {devices/lab_pin.sym} 1060 120 0 1 {name=p69 lab=vss}
T {NAND with en} 1000 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 120 0 0 {name=M13
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1320 90 0 1 {name=p70 lab=nand_mid}
C {devices/lab_pin.sym} 1280 120 0 0 {name=p71 lab=en}
C {devices/lab_pin.sym} 1320 150 0 1 {name=p72 lab=vss}
C {devices/lab_pin.sym} 1320 120 0 1 {name=p73 lab=vss}
T {NAND with en} 1260 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 380 0 0 {name=M14
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 350 0 1 {name=p74 lab=vdd}
C {devices/lab_pin.sym} -20 380 0 0 {name=p75 lab=clk_b}
C {devices/lab_pin.sym} 20 410 0 1 {name=p76 lab=clk}
C {devices/lab_pin.sym} 20 380 0 1 {name=p77 lab=vdd}
T {drives clkbuf_4 and 20 fF} -40 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 380 0 0 {name=M15
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 280 350 0 1 {name=p78 lab=clk}
C {devices/lab_pin.sym} 240 380 0 0 {name=p79 lab=clk_b}
C {devices/lab_pin.sym} 280 410 0 1 {name=p80 lab=vss}
C {devices/lab_pin.sym} 280 380 0 1 {name=p81 lab=vss}
T {drives clkbuf_4 and 20 fF} 220 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 380 0 0 {name=M16
L=0.3
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 540 350 0 1 {name=p82 lab=vdd}
C {devices/lab_pin.sym} 500 380 0 0 {name=p83 lab=drain_p}
C {devices/lab_pin.sym} 540 410 0 1 {name=p84 lab=hold_p}
C {devices/lab_pin.sym} 540 380 0 1 {name=p85 lab=vdd}
T {hysteresis, 0.25x M3} 480 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 380 0 0 {name=M17
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 800 350 0 1 {name=p86 lab=hold_p}
C {devices/lab_pin.sym} 760 380 0 0 {name=p87 lab=clk_b}
C {devices/lab_pin.sym} 800 410 0 1 {name=p88 lab=compare}
C {devices/lab_pin.sym} 800 380 0 1 {name=p89 lab=vdd}
T {on while clk is high} 740 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 380 0 0 {name=M18
L=0.6
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1060 350 0 1 {name=p90 lab=hold_n}
C {devices/lab_pin.sym} 1020 380 0 0 {name=p91 lab=mirror}
C {devices/lab_pin.sym} 1060 410 0 1 {name=p92 lab=vss}
C {devices/lab_pin.sym} 1060 380 0 1 {name=p93 lab=vss}
T {hysteresis, about 0.12x M7} 1000 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 380 0 0 {name=M19
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1320 350 0 1 {name=p94 lab=compare}
C {devices/lab_pin.sym} 1280 380 0 0 {name=p95 lab=clk_b}
C {devices/lab_pin.sym} 1320 410 0 1 {name=p96 lab=hold_n}
C {devices/lab_pin.sym} 1320 380 0 1 {name=p97 lab=vss}
T {on while clk is low} 1260 430 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 640 0 0 {name=Cw1
m=1
value=2f
footprint=1206
device="wire estimate"}
C {devices/lab_pin.sym} 0 610 0 1 {name=p98 lab=gate_p}
C {devices/lab_pin.sym} 0 670 0 1 {name=p99 lab=vss}
T {MIM bottom plate} -40 690 0 0 0.2 0.2 {}
C {devices/capa.sym} 260 640 0 0 {name=Cw2
m=1
value=2f
footprint=1206
device="wire estimate"}
C {devices/lab_pin.sym} 260 610 0 1 {name=p100 lab=gate_n}
C {devices/lab_pin.sym} 260 670 0 1 {name=p101 lab=vss}
T {MIM bottom plate} 220 690 0 0 0.2 0.2 {}
C {devices/capa.sym} 520 640 0 0 {name=Cw3
m=1
value=2f
footprint=1206
device="wire estimate"}
C {devices/lab_pin.sym} 520 610 0 1 {name=p102 lab=compare}
C {devices/lab_pin.sym} 520 670 0 1 {name=p103 lab=vss}
C {devices/capa.sym} 780 640 0 0 {name=Cw4
m=1
value=4f
footprint=1206
device="wire estimate"}
C {devices/lab_pin.sym} 780 610 0 1 {name=p104 lab=clk}
C {devices/lab_pin.sym} 780 670 0 1 {name=p105 lab=vss}
T {route to the clock pin} 740 690 0 0 0.2 0.2 {}
