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
T {squarer: AC-coupled resistor-loaded pairs, a converter clamped by a resistor, and one pseudo-NMOS stage} -200 -700 0 0 0.4 0.4 {}
T {The zero crossing is carried through two pfet pairs with resistor loads to vss and a converter whose output is held
about its mirror diode by a resistor, so its timing up to compare is set by resistors and capacitors, not by the bias current
or by vdd. drop is a replica of the mirror diode against half the converter tail, so it switches where compare crosses the
diode level. The output inverter pulls clk up faster when vdd is higher; M7's fixed line current in parallel takes a share of
the pull-up that does not grow with vdd, so the clk edge at mid-rail stays put when vdd steps slowly.} -200 -640 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 -200 0 0 {name=R5 L=2.2 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -230 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 -170 0 1 {name=l2 sig_type=std_logic lab=vdd_sq}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l3 sig_type=std_logic lab=vss}
T {200 Ohm} 40 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -200 0 0 {name=C3 model=cap_mim_m3_1 W=30 L=30 MF=3 spiceprefix=X}
C {devices/lab_pin.sym} 200 -230 0 1 {name=l4 sig_type=std_logic lab=vdd_sq}
C {devices/lab_pin.sym} 200 -170 0 1 {name=l5 sig_type=std_logic lab=vss}
T {5.4 pF to vss: vdd_sq drops the fast edges of the logic's bounce} 160 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=M20 L=1 W=16 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l6 sig_type=std_logic lab=pline}
C {devices/lab_pin.sym} 380 0 0 0 {name=l7 sig_type=std_logic lab=vbn_sq}
C {devices/lab_pin.sym} 420 30 0 1 {name=l8 sig_type=std_logic lab=line_s}
C {devices/lab_pin.sym} 420 0 0 1 {name=l9 sig_type=std_logic lab=vss}
T {line source, lvt with 6 kOhm under it: the line follows vbn_sq's voltage, which drifts less than its current} 460 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 200 0 0 {name=RS L=6 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 170 0 1 {name=l10 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 400 230 0 1 {name=l11 sig_type=std_logic lab=line_s}
C {devices/lab_pin.sym} 380 200 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -250 0 0 {name=M21 L=0.5 W=6 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -280 0 1 {name=l13 sig_type=std_logic lab=vdd_sq}
C {devices/lab_pin.sym} 380 -250 0 0 {name=l14 sig_type=std_logic lab=pline}
C {devices/lab_pin.sym} 420 -220 0 1 {name=l15 sig_type=std_logic lab=pline}
C {devices/lab_pin.sym} 420 -250 0 1 {name=l16 sig_type=std_logic lab=vdd_sq}
T {line diode, three units of W=2 L=0.5} 460 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -250 0 0 {name=C4 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 -280 0 1 {name=l17 sig_type=std_logic lab=pline}
C {devices/lab_pin.sym} 700 -220 0 1 {name=l18 sig_type=std_logic lab=vdd_sq}
T {0.8 pF to vdd_sq} 660 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -250 0 0 {name=M22 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -280 0 1 {name=l19 sig_type=std_logic lab=vdd_sq}
C {devices/lab_pin.sym} 880 -250 0 0 {name=l20 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 920 -220 0 1 {name=l21 sig_type=std_logic lab=pline}
C {devices/lab_pin.sym} 920 -250 0 1 {name=l22 sig_type=std_logic lab=vdd_sq}
T {off: line to vdd_sq} 960 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 400 0 0 {name=C1 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 370 0 1 {name=l23 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 0 430 0 1 {name=l24 sig_type=std_logic lab=gate_p}
T {62 fF, top plate on inp} -40 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 400 0 0 {name=C2 model=cap_mim_m3_1 W=5.5 L=5.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 370 0 1 {name=l25 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 200 430 0 1 {name=l26 sig_type=std_logic lab=gate_n}
T {62 fF, top plate on inn} 160 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 400 0 0 {name=R3 L=120 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 370 0 1 {name=l27 sig_type=std_logic lab=gate_bias}
C {devices/lab_pin.sym} 400 430 0 1 {name=l28 sig_type=std_logic lab=vbn_sq}
C {devices/lab_pin.sym} 380 400 0 0 {name=l29 sig_type=std_logic lab=vss}
T {gate bias at two thirds of vbn_sq, which leaves the tails their headroom at ss_cold} 440 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 400 0 0 {name=R4 L=240 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 370 0 1 {name=l30 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 600 430 0 1 {name=l31 sig_type=std_logic lab=gate_bias}
C {devices/lab_pin.sym} 580 400 0 0 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 400 0 0 {name=R1 L=180 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 370 0 1 {name=l33 sig_type=std_logic lab=gate_p}
C {devices/lab_pin.sym} 800 430 0 1 {name=l34 sig_type=std_logic lab=gate_bias}
C {devices/lab_pin.sym} 780 400 0 0 {name=l35 sig_type=std_logic lab=vss}
T {180 kOhm, corner near 9 MHz} 840 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 400 0 0 {name=R2 L=180 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 370 0 1 {name=l36 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 1000 430 0 1 {name=l37 sig_type=std_logic lab=gate_bias}
C {devices/lab_pin.sym} 980 400 0 0 {name=l38 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 700 0 0 {name=M0 L=0.5 W=16 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 670 0 1 {name=l39 sig_type=std_logic lab=vdd_sq}
C {devices/lab_pin.sym} -20 700 0 0 {name=l40 sig_type=std_logic lab=pline}
C {devices/lab_pin.sym} 20 730 0 1 {name=l41 sig_type=std_logic lab=tail_a}
C {devices/lab_pin.sym} 20 700 0 1 {name=l42 sig_type=std_logic lab=vdd_sq}
T {tail, 8 units} 60 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 700 0 0 {name=M1 L=0.35 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 670 0 1 {name=l43 sig_type=std_logic lab=tail_a}
C {devices/lab_pin.sym} 280 700 0 0 {name=l44 sig_type=std_logic lab=gate_p}
C {devices/lab_pin.sym} 320 730 0 1 {name=l45 sig_type=std_logic lab=pre_n}
C {devices/lab_pin.sym} 320 700 0 1 {name=l46 sig_type=std_logic lab=tail_a}
T {pair in its own well, small so that inp sees about 10 fF} 360 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 700 0 0 {name=M2 L=0.35 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 670 0 1 {name=l47 sig_type=std_logic lab=tail_a}
C {devices/lab_pin.sym} 580 700 0 0 {name=l48 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 620 730 0 1 {name=l49 sig_type=std_logic lab=pre_p}
C {devices/lab_pin.sym} 620 700 0 1 {name=l50 sig_type=std_logic lab=tail_a}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 950 0 0 {name=RA1 L=8 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 920 0 1 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 300 980 0 1 {name=l52 sig_type=std_logic lab=pre_n}
C {devices/lab_pin.sym} 280 950 0 0 {name=l53 sig_type=std_logic lab=vss}
T {8 kOhm loads to vss: pre_p - pre_n crosses zero at a time set by R and C alone} 340 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 950 0 0 {name=RA2 L=8 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 920 0 1 {name=l54 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 600 980 0 1 {name=l55 sig_type=std_logic lab=pre_p}
C {devices/lab_pin.sym} 580 950 0 0 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 700 0 0 {name=M40 L=0.5 W=16 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 670 0 1 {name=l57 sig_type=std_logic lab=vdd_sq}
C {devices/lab_pin.sym} 980 700 0 0 {name=l58 sig_type=std_logic lab=pline}
C {devices/lab_pin.sym} 1020 730 0 1 {name=l59 sig_type=std_logic lab=tail_b}
C {devices/lab_pin.sym} 1020 700 0 1 {name=l60 sig_type=std_logic lab=vdd_sq}
T {tail, 8 units} 1060 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 700 0 0 {name=M41 L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 670 0 1 {name=l61 sig_type=std_logic lab=tail_b}
C {devices/lab_pin.sym} 1280 700 0 0 {name=l62 sig_type=std_logic lab=pre_n}
C {devices/lab_pin.sym} 1320 730 0 1 {name=l63 sig_type=std_logic lab=mid_p}
C {devices/lab_pin.sym} 1320 700 0 1 {name=l64 sig_type=std_logic lab=tail_b}
T {second pair, wide for gain at 0.1 V of input} 1360 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 700 0 0 {name=M42 L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 670 0 1 {name=l65 sig_type=std_logic lab=tail_b}
C {devices/lab_pin.sym} 1580 700 0 0 {name=l66 sig_type=std_logic lab=pre_p}
C {devices/lab_pin.sym} 1620 730 0 1 {name=l67 sig_type=std_logic lab=mid_n}
C {devices/lab_pin.sym} 1620 700 0 1 {name=l68 sig_type=std_logic lab=tail_b}
C {sky130_fd_pr/res_high_po_0p35.sym} 1300 950 0 0 {name=RB1 L=10 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 920 0 1 {name=l69 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1300 980 0 1 {name=l70 sig_type=std_logic lab=mid_p}
C {devices/lab_pin.sym} 1280 950 0 0 {name=l71 sig_type=std_logic lab=vss}
T {10 kOhm loads to vss} 1340 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1600 950 0 0 {name=RB2 L=10 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 920 0 1 {name=l72 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1600 980 0 1 {name=l73 sig_type=std_logic lab=mid_n}
C {devices/lab_pin.sym} 1580 950 0 0 {name=l74 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 700 0 0 {name=M50 L=0.5 W=16 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 670 0 1 {name=l75 sig_type=std_logic lab=vdd_sq}
C {devices/lab_pin.sym} 1980 700 0 0 {name=l76 sig_type=std_logic lab=pline}
C {devices/lab_pin.sym} 2020 730 0 1 {name=l77 sig_type=std_logic lab=tail_c}
C {devices/lab_pin.sym} 2020 700 0 1 {name=l78 sig_type=std_logic lab=vdd_sq}
T {tail, 8 units} 2060 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 700 0 0 {name=M51 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2320 670 0 1 {name=l79 sig_type=std_logic lab=tail_c}
C {devices/lab_pin.sym} 2280 700 0 0 {name=l80 sig_type=std_logic lab=mid_p}
C {devices/lab_pin.sym} 2320 730 0 1 {name=l81 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 2320 700 0 1 {name=l82 sig_type=std_logic lab=tail_c}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 700 0 0 {name=M52 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2620 670 0 1 {name=l83 sig_type=std_logic lab=tail_c}
C {devices/lab_pin.sym} 2580 700 0 0 {name=l84 sig_type=std_logic lab=mid_n}
C {devices/lab_pin.sym} 2620 730 0 1 {name=l85 sig_type=std_logic lab=compare}
C {devices/lab_pin.sym} 2620 700 0 1 {name=l86 sig_type=std_logic lab=tail_c}
T {compare rises when inp is above inn} 2660 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 950 0 0 {name=M53 L=0.3 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 920 0 1 {name=l87 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 2280 950 0 0 {name=l88 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 2320 980 0 1 {name=l89 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2320 950 0 1 {name=l90 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2600 950 0 0 {name=M54 L=0.3 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 920 0 1 {name=l91 sig_type=std_logic lab=compare}
C {devices/lab_pin.sym} 2580 950 0 0 {name=l92 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 2620 980 0 1 {name=l93 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2620 950 0 1 {name=l94 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 2900 950 0 0 {name=RC1 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2900 920 0 1 {name=l95 sig_type=std_logic lab=mirror}
C {devices/lab_pin.sym} 2900 980 0 1 {name=l96 sig_type=std_logic lab=compare}
C {devices/lab_pin.sym} 2880 950 0 0 {name=l97 sig_type=std_logic lab=vss}
T {20 kOhm to the diode: compare swings about the diode level and crosses it where the pair's currents balance} 2940 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3300 950 0 0 {name=M30 L=0.3 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3320 920 0 1 {name=l98 sig_type=std_logic lab=drop}
C {devices/lab_pin.sym} 3280 950 0 0 {name=l99 sig_type=std_logic lab=compare}
C {devices/lab_pin.sym} 3320 980 0 1 {name=l100 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3320 950 0 1 {name=l101 sig_type=std_logic lab=vss}
T {replica of M53 against half the tail, so drop switches where compare crosses the diode level} 3360 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3300 700 0 0 {name=M31 L=0.5 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3320 670 0 1 {name=l102 sig_type=std_logic lab=vdd_sq}
C {devices/lab_pin.sym} 3280 700 0 0 {name=l103 sig_type=std_logic lab=pline}
C {devices/lab_pin.sym} 3320 730 0 1 {name=l104 sig_type=std_logic lab=drop}
C {devices/lab_pin.sym} 3320 700 0 1 {name=l105 sig_type=std_logic lab=vdd_sq}
T {4 units, half the converter tail} 3360 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 700 0 0 {name=M32 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 670 0 1 {name=l106 sig_type=std_logic lab=vdd_sq}
C {devices/lab_pin.sym} 3580 700 0 0 {name=l107 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 3620 730 0 1 {name=l108 sig_type=std_logic lab=drop}
C {devices/lab_pin.sym} 3620 700 0 1 {name=l109 sig_type=std_logic lab=vdd_sq}
T {off: drop high, clk low} 3660 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3900 950 0 0 {name=M36 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3920 920 0 1 {name=l110 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 3880 950 0 0 {name=l111 sig_type=std_logic lab=drop}
C {devices/lab_pin.sym} 3920 980 0 1 {name=l112 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3920 950 0 1 {name=l113 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3900 700 0 0 {name=M37 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3920 670 0 1 {name=l114 sig_type=std_logic lab=vdd_sq}
C {devices/lab_pin.sym} 3880 700 0 0 {name=l115 sig_type=std_logic lab=drop}
C {devices/lab_pin.sym} 3920 730 0 1 {name=l116 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 3920 700 0 1 {name=l117 sig_type=std_logic lab=vdd_sq}
T {output inverter} 3960 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4200 700 0 0 {name=M7 L=0.5 W=48 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4220 670 0 1 {name=l118 sig_type=std_logic lab=vdd_sq}
C {devices/lab_pin.sym} 4180 700 0 0 {name=l119 sig_type=std_logic lab=pline}
C {devices/lab_pin.sym} 4220 730 0 1 {name=l120 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 4220 700 0 1 {name=l121 sig_type=std_logic lab=vdd_sq}
T {24 units always on: a pull-up share that does not grow with vdd, so the mid-rail crossing of clk holds over vdd} 4260 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 1300 0 0 {name=M9 L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 1270 0 1 {name=l122 sig_type=std_logic lab=vdd_sq}
C {devices/lab_pin.sym} 1480 1300 0 0 {name=l123 sig_type=std_logic lab=pline}
C {devices/lab_pin.sym} 1520 1330 0 1 {name=l124 sig_type=std_logic lab=hold_p}
C {devices/lab_pin.sym} 1520 1300 0 1 {name=l125 sig_type=std_logic lab=vdd_sq}
T {a quarter unit each way: compare is held towards the state clk holds, so a dead oscillator leaves clk still} 1560 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1550 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1520 0 1 {name=l126 sig_type=std_logic lab=hold_p}
C {devices/lab_pin.sym} 1480 1550 0 0 {name=l127 sig_type=std_logic lab=drop}
C {devices/lab_pin.sym} 1520 1580 0 1 {name=l128 sig_type=std_logic lab=compare}
C {devices/lab_pin.sym} 1520 1550 0 1 {name=l129 sig_type=std_logic lab=vdd_sq}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1800 0 0 {name=M11 L=1 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1770 0 1 {name=l130 sig_type=std_logic lab=hold_n}
C {devices/lab_pin.sym} 1780 1800 0 0 {name=l131 sig_type=std_logic lab=vbn_sq}
C {devices/lab_pin.sym} 1820 1830 0 1 {name=l132 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 1800 0 1 {name=l133 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1550 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1520 0 1 {name=l134 sig_type=std_logic lab=compare}
C {devices/lab_pin.sym} 1780 1550 0 0 {name=l135 sig_type=std_logic lab=drop}
C {devices/lab_pin.sym} 1820 1580 0 1 {name=l136 sig_type=std_logic lab=hold_n}
C {devices/lab_pin.sym} 1820 1550 0 1 {name=l137 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1300 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 1270 0 1 {name=l138 sig_type=std_logic lab=vdd_sq}
C {devices/lab_pin.sym} 2080 1300 0 0 {name=l139 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 2120 1330 0 1 {name=l140 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 2120 1300 0 1 {name=l141 sig_type=std_logic lab=vdd_sq}
T {en inverter} 2160 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1550 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 1520 0 1 {name=l142 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 2080 1550 0 0 {name=l143 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 2120 1580 0 1 {name=l144 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2120 1550 0 1 {name=l145 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1550 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 1520 0 1 {name=l146 sig_type=std_logic lab=compare}
C {devices/lab_pin.sym} 2380 1550 0 0 {name=l147 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 2420 1580 0 1 {name=l148 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2420 1550 0 1 {name=l149 sig_type=std_logic lab=vss}
T {off: compare to vss} 2460 1530 0 0 0.2 0.2 {}
