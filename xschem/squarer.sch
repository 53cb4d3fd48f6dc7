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
T {squarer: AC-coupled pfet pair and pseudo-NMOS stages on a local supply} -200 -600 0 0 0.4 0.4 {}
T {Every current comes from a line referenced to its own rail (pline to vdd_sq, vbn_sq to vss), and every
switching threshold is an nfet threshold to vss, so the clk edges do not move with the supply that the logic bounces.
Rising edges are the pull-up currents charging each node, falling edges are the nfets.} -200 -540 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 -200 0 0 {name=R5 L=2.2 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -230 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 -170 0 1 {name=l2 sig_type=std_logic lab=vdd_sq}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l3 sig_type=std_logic lab=vss}
T {200 Ohm} 40 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -200 0 0 {name=C3 model=cap_mim_m3_1 W=30 L=30 MF=3 spiceprefix=X}
C {devices/lab_pin.sym} 200 -230 0 1 {name=l4 sig_type=std_logic lab=vdd_sq}
C {devices/lab_pin.sym} 200 -170 0 1 {name=l5 sig_type=std_logic lab=vss}
T {5.4 pF to vss: vdd_sq drops the fast edges of the logic's bounce} 160 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M20 L=1 W=6 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l6 sig_type=std_logic lab=pline}
C {devices/lab_pin.sym} 380 0 0 0 {name=l7 sig_type=std_logic lab=vbn_sq}
C {devices/lab_pin.sym} 420 30 0 1 {name=l8 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 0 0 1 {name=l9 sig_type=std_logic lab=vss}
T {30 uA, three units of vbn_sq, so the line settles within 60 ns of en} 460 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -250 0 0 {name=M21 L=0.5 W=6 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -280 0 1 {name=l10 sig_type=std_logic lab=vdd_sq}
C {devices/lab_pin.sym} 380 -250 0 0 {name=l11 sig_type=std_logic lab=pline}
C {devices/lab_pin.sym} 420 -220 0 1 {name=l12 sig_type=std_logic lab=pline}
C {devices/lab_pin.sym} 420 -250 0 1 {name=l13 sig_type=std_logic lab=vdd_sq}
T {line diode, three pull-up units} 460 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -250 0 0 {name=C4 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 -280 0 1 {name=l14 sig_type=std_logic lab=pline}
C {devices/lab_pin.sym} 700 -220 0 1 {name=l15 sig_type=std_logic lab=vdd_sq}
T {0.8 pF to vdd_sq} 660 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -250 0 0 {name=M22 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -280 0 1 {name=l16 sig_type=std_logic lab=vdd_sq}
C {devices/lab_pin.sym} 880 -250 0 0 {name=l17 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 920 -220 0 1 {name=l18 sig_type=std_logic lab=pline}
C {devices/lab_pin.sym} 920 -250 0 1 {name=l19 sig_type=std_logic lab=vdd_sq}
T {off: line to vdd_sq} 960 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 200 0 0 {name=C1 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 170 0 1 {name=l20 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 0 230 0 1 {name=l21 sig_type=std_logic lab=gate_p}
T {100 fF, top plate on inp} -40 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 200 0 0 {name=C2 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 170 0 1 {name=l22 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 200 230 0 1 {name=l23 sig_type=std_logic lab=gate_n}
T {100 fF, top plate on inn} 160 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 200 0 0 {name=R3 L=120 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 170 0 1 {name=l24 sig_type=std_logic lab=gate_bias}
C {devices/lab_pin.sym} 400 230 0 1 {name=l25 sig_type=std_logic lab=vbn_sq}
C {devices/lab_pin.sym} 380 200 0 0 {name=l26 sig_type=std_logic lab=vss}
T {gate bias at two thirds of vbn_sq, so the tail keeps its headroom at ss_cold and compare its swing at ff_hot} 440 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 200 0 0 {name=R4 L=240 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 170 0 1 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 600 230 0 1 {name=l28 sig_type=std_logic lab=gate_bias}
C {devices/lab_pin.sym} 580 200 0 0 {name=l29 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 200 0 0 {name=R1 L=180 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 170 0 1 {name=l30 sig_type=std_logic lab=gate_p}
C {devices/lab_pin.sym} 800 230 0 1 {name=l31 sig_type=std_logic lab=gate_bias}
C {devices/lab_pin.sym} 780 200 0 0 {name=l32 sig_type=std_logic lab=vss}
T {180 kOhm, corner near 9 MHz} 840 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 200 0 0 {name=R2 L=180 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 170 0 1 {name=l33 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 1000 230 0 1 {name=l34 sig_type=std_logic lab=gate_bias}
C {devices/lab_pin.sym} 980 200 0 0 {name=l35 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 450 0 0 {name=M0 L=0.5 W=12 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 420 0 1 {name=l36 sig_type=std_logic lab=vdd_sq}
C {devices/lab_pin.sym} -20 450 0 0 {name=l37 sig_type=std_logic lab=pline}
C {devices/lab_pin.sym} 20 480 0 1 {name=l38 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 20 450 0 1 {name=l39 sig_type=std_logic lab=vdd_sq}
T {tail, 6 line units} 60 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 450 0 0 {name=M1 L=0.35 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 420 0 1 {name=l40 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 280 450 0 0 {name=l41 sig_type=std_logic lab=gate_p}
C {devices/lab_pin.sym} 320 480 0 1 {name=l42 sig_type=std_logic lab=drain_p}
C {devices/lab_pin.sym} 320 450 0 1 {name=l43 sig_type=std_logic lab=tail}
T {pair in its own well, on tail} 360 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 450 0 0 {name=M2 L=0.35 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 420 0 1 {name=l44 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 580 450 0 0 {name=l45 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 620 480 0 1 {name=l46 sig_type=std_logic lab=compare}
C {devices/lab_pin.sym} 620 450 0 1 {name=l47 sig_type=std_logic lab=tail}
C {sky130_fd_pr/nfet_01v8.sym} 300 700 0 0 {name=M3 L=0.5 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 670 0 1 {name=l48 sig_type=std_logic lab=drain_p}
C {devices/lab_pin.sym} 280 700 0 0 {name=l49 sig_type=std_logic lab=drain_p}
C {devices/lab_pin.sym} 320 730 0 1 {name=l50 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 700 0 1 {name=l51 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 700 0 0 {name=M4 L=0.5 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 670 0 1 {name=l52 sig_type=std_logic lab=compare}
C {devices/lab_pin.sym} 580 700 0 0 {name=l53 sig_type=std_logic lab=drain_p}
C {devices/lab_pin.sym} 620 730 0 1 {name=l54 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 700 0 1 {name=l55 sig_type=std_logic lab=vss}
T {compare rises when inp is above inn} 660 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 450 0 0 {name=M5 L=0.5 W=6 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 420 0 1 {name=l56 sig_type=std_logic lab=vdd_sq}
C {devices/lab_pin.sym} 880 450 0 0 {name=l57 sig_type=std_logic lab=pline}
C {devices/lab_pin.sym} 920 480 0 1 {name=l58 sig_type=std_logic lab=stage}
C {devices/lab_pin.sym} 920 450 0 1 {name=l59 sig_type=std_logic lab=vdd_sq}
T {3 line units, the mirror current at balance} 960 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 700 0 0 {name=M6 L=0.5 W=6 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 670 0 1 {name=l60 sig_type=std_logic lab=stage}
C {devices/lab_pin.sym} 880 700 0 0 {name=l61 sig_type=std_logic lab=compare}
C {devices/lab_pin.sym} 920 730 0 1 {name=l62 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 700 0 1 {name=l63 sig_type=std_logic lab=vss}
T {replica of M4 at a little more current density, so stage switches where compare balances and the duty holds at small inputs} 960 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 450 0 0 {name=M7 L=0.5 W=32 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 420 0 1 {name=l64 sig_type=std_logic lab=vdd_sq}
C {devices/lab_pin.sym} 1180 450 0 0 {name=l65 sig_type=std_logic lab=pline}
C {devices/lab_pin.sym} 1220 480 0 1 {name=l66 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 1220 450 0 1 {name=l67 sig_type=std_logic lab=vdd_sq}
T {16 line units, about 160 uA into the clkbuf_4 and its wire} 1260 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 700 0 0 {name=M8 L=0.15 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 670 0 1 {name=l68 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 1180 700 0 0 {name=l69 sig_type=std_logic lab=stage}
C {devices/lab_pin.sym} 1220 730 0 1 {name=l70 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 700 0 1 {name=l71 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 450 0 0 {name=M9 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 420 0 1 {name=l72 sig_type=std_logic lab=vdd_sq}
C {devices/lab_pin.sym} 1480 450 0 0 {name=l73 sig_type=std_logic lab=pline}
C {devices/lab_pin.sym} 1520 480 0 1 {name=l74 sig_type=std_logic lab=hold_p}
C {devices/lab_pin.sym} 1520 450 0 1 {name=l75 sig_type=std_logic lab=vdd_sq}
T {a quarter unit each way: compare is held towards the state clk holds, so a dead oscillator leaves clk at a rail} 1560 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 700 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 670 0 1 {name=l76 sig_type=std_logic lab=hold_p}
C {devices/lab_pin.sym} 1480 700 0 0 {name=l77 sig_type=std_logic lab=stage}
C {devices/lab_pin.sym} 1520 730 0 1 {name=l78 sig_type=std_logic lab=compare}
C {devices/lab_pin.sym} 1520 700 0 1 {name=l79 sig_type=std_logic lab=vdd_sq}
C {sky130_fd_pr/nfet_01v8.sym} 1800 950 0 0 {name=M11 L=1 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 920 0 1 {name=l80 sig_type=std_logic lab=hold_n}
C {devices/lab_pin.sym} 1780 950 0 0 {name=l81 sig_type=std_logic lab=vbn_sq}
C {devices/lab_pin.sym} 1820 980 0 1 {name=l82 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 950 0 1 {name=l83 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 700 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 670 0 1 {name=l84 sig_type=std_logic lab=compare}
C {devices/lab_pin.sym} 1780 700 0 0 {name=l85 sig_type=std_logic lab=stage}
C {devices/lab_pin.sym} 1820 730 0 1 {name=l86 sig_type=std_logic lab=hold_n}
C {devices/lab_pin.sym} 1820 700 0 1 {name=l87 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2100 450 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 420 0 1 {name=l88 sig_type=std_logic lab=vdd_sq}
C {devices/lab_pin.sym} 2080 450 0 0 {name=l89 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 2120 480 0 1 {name=l90 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 2120 450 0 1 {name=l91 sig_type=std_logic lab=vdd_sq}
T {en inverter} 2160 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 700 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 670 0 1 {name=l92 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 2080 700 0 0 {name=l93 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 2120 730 0 1 {name=l94 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2120 700 0 1 {name=l95 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2400 700 0 0 {name=M15 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 670 0 1 {name=l96 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 2380 700 0 0 {name=l97 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 2420 730 0 1 {name=l98 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2420 700 0 1 {name=l99 sig_type=std_logic lab=vss}
T {off: clk and stage to vss} 2460 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 700 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 670 0 1 {name=l100 sig_type=std_logic lab=stage}
C {devices/lab_pin.sym} 2680 700 0 0 {name=l101 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 2720 730 0 1 {name=l102 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2720 700 0 1 {name=l103 sig_type=std_logic lab=vss}
T {wire estimates} 2400 -80 0 0 0.2 0.2 {}
C {devices/capa.sym} 2400 0 0 0 {name=Cw1 m=1 value=2f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 2400 -30 0 1 {name=l104 sig_type=std_logic lab=gate_p}
C {devices/lab_pin.sym} 2400 30 0 1 {name=l105 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2460 0 0 0 {name=Cw2 m=1 value=2f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 2460 -30 0 1 {name=l106 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 2460 30 0 1 {name=l107 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2520 0 0 0 {name=Cw3 m=1 value=2f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 2520 -30 0 1 {name=l108 sig_type=std_logic lab=compare}
C {devices/lab_pin.sym} 2520 30 0 1 {name=l109 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2580 0 0 0 {name=Cw4 m=1 value=4f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 2580 -30 0 1 {name=l110 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 2580 30 0 1 {name=l111 sig_type=std_logic lab=vss}
C {devices/capa.sym} 2640 0 0 0 {name=Cw5 m=1 value=10f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 2640 -30 0 1 {name=l112 sig_type=std_logic lab=vdd_sq}
C {devices/lab_pin.sym} 2640 30 0 1 {name=l113 sig_type=std_logic lab=vss}
