v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias_filter: reference mirror and filtered gate lines} -400 -500 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -400 0 0 {name=p_vdd lab=vdd}
C {devices/iopin.sym} -400 -380 0 0 {name=p_vss lab=vss}
C {devices/iopin.sym} -400 -360 0 0 {name=p_iref lab=iref}
C {devices/ipin.sym} -400 -340 0 0 {name=p_en lab=en}
C {devices/opin.sym} -400 -320 0 0 {name=p_vbn lab=vbn}
C {devices/opin.sym} -400 -300 0 0 {name=p_vbp lab=vbp}
C {devices/opin.sym} -400 -280 0 0 {name=p_vbn_sq lab=vbn_sq}
C {sky130_fd_pr/nfet_01v8.sym} -200 -200 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 -230 0 1 {name=l1 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} -220 -200 0 0 {name=l2 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} -180 -170 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -180 -200 0 1 {name=l4 sig_type=std_logic lab=vss}
T {enable inverter} -140 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 -450 0 0 {name=M2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 -480 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -220 -450 0 0 {name=l6 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} -180 -420 0 1 {name=l7 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} -180 -450 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M3 L=8 W=20 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l9 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} -20 0 0 0 {name=l10 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 20 30 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {reference diode, 10 units of 2/8 at 1 uA; long units for matching} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 0 0 0 {name=M4 L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 -30 0 1 {name=l13 sig_type=std_logic lab=pfeed}
C {devices/lab_pin.sym} 230 0 0 0 {name=l14 sig_type=std_logic lab=feed}
C {devices/lab_pin.sym} 270 30 0 1 {name=l15 sig_type=std_logic lab=sw1}
C {devices/lab_pin.sym} 270 0 0 1 {name=l16 sig_type=std_logic lab=vss}
T {one unit, 1 uA} 310 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=M5 L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l17 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 480 0 0 0 {name=l18 sig_type=std_logic lab=feed}
C {devices/lab_pin.sym} 520 30 0 1 {name=l19 sig_type=std_logic lab=sw2}
C {devices/lab_pin.sym} 520 0 0 1 {name=l20 sig_type=std_logic lab=vss}
T {one unit, 1 uA into the vbp line} 560 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 -600 0 0 {name=R1 L=480 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 -630 0 1 {name=l21 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 100 -570 0 1 {name=l22 sig_type=std_logic lab=feed}
C {devices/lab_pin.sym} 80 -600 0 0 {name=l23 sig_type=std_logic lab=vss}
T {500 kOhm: the reference ripples with vdd through its source, so the feeds get their own filtered gate line} 130 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -600 0 0 {name=C3 model=cap_mim_m3_1 W=30 L=30 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 300 -630 0 1 {name=l24 sig_type=std_logic lab=feed}
C {devices/lab_pin.sym} 300 -570 0 1 {name=l25 sig_type=std_logic lab=vss}
T {3.6 pF to vss, feed pole near 90 kHz} 330 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 250 0 0 {name=M6 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 220 0 1 {name=l26 sig_type=std_logic lab=sw1}
C {devices/lab_pin.sym} 230 250 0 0 {name=l27 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 270 280 0 1 {name=l28 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 270 250 0 1 {name=l29 sig_type=std_logic lab=vss}
T {enable switch} 310 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 250 0 0 {name=M7 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 220 0 1 {name=l30 sig_type=std_logic lab=sw2}
C {devices/lab_pin.sym} 480 250 0 0 {name=l31 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 520 280 0 1 {name=l32 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 250 0 1 {name=l33 sig_type=std_logic lab=vss}
T {enable switch} 560 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 250 -300 0 0 {name=M8 L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 -330 0 1 {name=l34 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 230 -300 0 0 {name=l35 sig_type=std_logic lab=pfeed}
C {devices/lab_pin.sym} 270 -270 0 1 {name=l36 sig_type=std_logic lab=pfeed}
C {devices/lab_pin.sym} 270 -300 0 1 {name=l37 sig_type=std_logic lab=vdd}
T {pfet diode for the vbn and squarer feeds} 310 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 450 -300 0 0 {name=M9 L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 470 -330 0 1 {name=l38 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 430 -300 0 0 {name=l39 sig_type=std_logic lab=pfeed}
C {devices/lab_pin.sym} 470 -270 0 1 {name=l40 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 470 -300 0 1 {name=l41 sig_type=std_logic lab=vdd}
T {1 uA into the vbn line} 510 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 650 -300 0 0 {name=M10 L=8 W=20 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 670 -330 0 1 {name=l42 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 630 -300 0 0 {name=l43 sig_type=std_logic lab=pfeed}
C {devices/lab_pin.sym} 670 -270 0 1 {name=l44 sig_type=std_logic lab=vbn_sq}
C {devices/lab_pin.sym} 670 -300 0 1 {name=l45 sig_type=std_logic lab=vdd}
T {10 uA into the squarer diode} 710 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 850 -300 0 0 {name=M11 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 870 -330 0 1 {name=l46 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 830 -300 0 0 {name=l47 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 870 -270 0 1 {name=l48 sig_type=std_logic lab=pfeed}
C {devices/lab_pin.sym} 870 -300 0 1 {name=l49 sig_type=std_logic lab=vdd}
T {off: feeds to vdd} 910 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -350 0 0 {name=M20 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -380 0 1 {name=l50 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1080 -350 0 0 {name=l51 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1120 -320 0 1 {name=l52 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 1120 -350 0 1 {name=l53 sig_type=std_logic lab=vss}
T {vbn diode: 8 tail units in series, so 1 uA here gives each tail finger 8 uA, about 9.4 uA with its higher Vds} 1160 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -240 0 0 {name=M21 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -270 0 1 {name=l54 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 1080 -240 0 0 {name=l55 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1120 -210 0 1 {name=l56 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 1120 -240 0 1 {name=l57 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -130 0 0 {name=M22 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -160 0 1 {name=l58 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 1080 -130 0 0 {name=l59 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1120 -100 0 1 {name=l60 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 1120 -130 0 1 {name=l61 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -20 0 0 {name=M23 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -50 0 1 {name=l62 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 1080 -20 0 0 {name=l63 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1120 10 0 1 {name=l64 sig_type=std_logic lab=n4}
C {devices/lab_pin.sym} 1120 -20 0 1 {name=l65 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 90 0 0 {name=M24 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 60 0 1 {name=l66 sig_type=std_logic lab=n4}
C {devices/lab_pin.sym} 1080 90 0 0 {name=l67 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1120 120 0 1 {name=l68 sig_type=std_logic lab=n5}
C {devices/lab_pin.sym} 1120 90 0 1 {name=l69 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 200 0 0 {name=M25 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 170 0 1 {name=l70 sig_type=std_logic lab=n5}
C {devices/lab_pin.sym} 1080 200 0 0 {name=l71 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1120 230 0 1 {name=l72 sig_type=std_logic lab=n6}
C {devices/lab_pin.sym} 1120 200 0 1 {name=l73 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 310 0 0 {name=M26 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 280 0 1 {name=l74 sig_type=std_logic lab=n6}
C {devices/lab_pin.sym} 1080 310 0 0 {name=l75 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1120 340 0 1 {name=l76 sig_type=std_logic lab=n7}
C {devices/lab_pin.sym} 1120 310 0 1 {name=l77 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 420 0 0 {name=M27 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 390 0 1 {name=l78 sig_type=std_logic lab=n7}
C {devices/lab_pin.sym} 1080 420 0 0 {name=l79 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1120 450 0 1 {name=l80 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 420 0 1 {name=l81 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1350 0 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=22 spiceprefix=X}
C {devices/lab_pin.sym} 1350 -30 0 1 {name=l82 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1350 30 0 1 {name=l83 sig_type=std_logic lab=vss}
T {40 pF to vss: the vbn line follows vss above about 50 kHz} 1380 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=M12 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l84 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l85 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l86 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l87 sig_type=std_logic lab=vss}
T {off: vbn to vss} 1560 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 350 0 0 {name=M30 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 320 0 1 {name=l88 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 1780 350 0 0 {name=l89 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1820 380 0 1 {name=l90 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1820 350 0 1 {name=l91 sig_type=std_logic lab=vdd}
T {vbp diode: 10 load units in series, so 1 uA here gives each load finger 10 uA, about 13 uA with its higher Vds} 1860 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 240 0 0 {name=M31 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 210 0 1 {name=l92 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 1780 240 0 0 {name=l93 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1820 270 0 1 {name=l94 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 1820 240 0 1 {name=l95 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1800 130 0 0 {name=M32 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 100 0 1 {name=l96 sig_type=std_logic lab=p3}
C {devices/lab_pin.sym} 1780 130 0 0 {name=l97 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1820 160 0 1 {name=l98 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 1820 130 0 1 {name=l99 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1800 20 0 0 {name=M33 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -10 0 1 {name=l100 sig_type=std_logic lab=p4}
C {devices/lab_pin.sym} 1780 20 0 0 {name=l101 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1820 50 0 1 {name=l102 sig_type=std_logic lab=p3}
C {devices/lab_pin.sym} 1820 20 0 1 {name=l103 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -90 0 0 {name=M34 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -120 0 1 {name=l104 sig_type=std_logic lab=p5}
C {devices/lab_pin.sym} 1780 -90 0 0 {name=l105 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1820 -60 0 1 {name=l106 sig_type=std_logic lab=p4}
C {devices/lab_pin.sym} 1820 -90 0 1 {name=l107 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -200 0 0 {name=M35 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -230 0 1 {name=l108 sig_type=std_logic lab=p6}
C {devices/lab_pin.sym} 1780 -200 0 0 {name=l109 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1820 -170 0 1 {name=l110 sig_type=std_logic lab=p5}
C {devices/lab_pin.sym} 1820 -200 0 1 {name=l111 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -310 0 0 {name=M36 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -340 0 1 {name=l112 sig_type=std_logic lab=p7}
C {devices/lab_pin.sym} 1780 -310 0 0 {name=l113 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1820 -280 0 1 {name=l114 sig_type=std_logic lab=p6}
C {devices/lab_pin.sym} 1820 -310 0 1 {name=l115 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -420 0 0 {name=M37 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -450 0 1 {name=l116 sig_type=std_logic lab=p8}
C {devices/lab_pin.sym} 1780 -420 0 0 {name=l117 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1820 -390 0 1 {name=l118 sig_type=std_logic lab=p7}
C {devices/lab_pin.sym} 1820 -420 0 1 {name=l119 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -530 0 0 {name=M38 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -560 0 1 {name=l120 sig_type=std_logic lab=p9}
C {devices/lab_pin.sym} 1780 -530 0 0 {name=l121 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1820 -500 0 1 {name=l122 sig_type=std_logic lab=p8}
C {devices/lab_pin.sym} 1820 -530 0 1 {name=l123 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -640 0 0 {name=M39 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -670 0 1 {name=l124 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1780 -640 0 0 {name=l125 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1820 -610 0 1 {name=l126 sig_type=std_logic lab=p9}
C {devices/lab_pin.sym} 1820 -640 0 1 {name=l127 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2050 0 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=30 MF=22 spiceprefix=X}
C {devices/lab_pin.sym} 2050 -30 0 1 {name=l128 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 2050 30 0 1 {name=l129 sig_type=std_logic lab=vdd}
T {40 pF to vdd: the vbp line follows vdd above about 50 kHz} 2080 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 0 0 0 {name=M13 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 -30 0 1 {name=l130 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l131 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 2220 30 0 1 {name=l132 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 2220 0 0 1 {name=l133 sig_type=std_logic lab=vdd}
T {off: vbp to vdd} 2260 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2450 0 0 0 {name=M14 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2470 -30 0 1 {name=l134 sig_type=std_logic lab=vbn_sq}
C {devices/lab_pin.sym} 2430 0 0 0 {name=l135 sig_type=std_logic lab=vbn_sq}
C {devices/lab_pin.sym} 2470 30 0 1 {name=l136 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2470 0 0 1 {name=l137 sig_type=std_logic lab=vss}
T {squarer diode, 2/1 at 10 uA} 2510 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2650 0 0 0 {name=M15 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2670 -30 0 1 {name=l138 sig_type=std_logic lab=vbn_sq}
C {devices/lab_pin.sym} 2630 0 0 0 {name=l139 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 2670 30 0 1 {name=l140 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2670 0 0 1 {name=l141 sig_type=std_logic lab=vss}
T {off: vbn_sq to vss} 2710 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -300 0 0 {name=M40 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 -330 0 1 {name=l142 sig_type=std_logic lab=vbn_sense}
C {devices/lab_pin.sym} 2980 -300 0 0 {name=l143 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 3020 -270 0 1 {name=l144 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3020 -300 0 1 {name=l145 sig_type=std_logic lab=vss}
T {boost sense: one vbn stack unit against 1 uA, trips about 80 mV short of the line} 3060 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -550 0 0 {name=M41 L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 -580 0 1 {name=l146 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2980 -550 0 0 {name=l147 sig_type=std_logic lab=pfeed}
C {devices/lab_pin.sym} 3020 -520 0 1 {name=l148 sig_type=std_logic lab=vbn_sense}
C {devices/lab_pin.sym} 3020 -550 0 1 {name=l149 sig_type=std_logic lab=vdd}
T {1 uA pull-up} 3060 -570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3250 -300 0 0 {name=M42 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3270 -330 0 1 {name=l150 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3230 -300 0 0 {name=l151 sig_type=std_logic lab=vbn_sense}
C {devices/lab_pin.sym} 3270 -270 0 1 {name=l152 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 3270 -300 0 1 {name=l153 sig_type=std_logic lab=vss}
T {boost: follower charges vbn until the sense trips, then is off} 3310 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3250 -50 0 0 {name=M43 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3270 -80 0 1 {name=l154 sig_type=std_logic lab=vbn_sense}
C {devices/lab_pin.sym} 3230 -50 0 0 {name=l155 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 3270 -20 0 1 {name=l156 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3270 -50 0 1 {name=l157 sig_type=std_logic lab=vss}
T {off: boost gate to vss} 3310 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 -550 0 0 {name=M44 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3520 -580 0 1 {name=l158 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3480 -550 0 0 {name=l159 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 3520 -520 0 1 {name=l160 sig_type=std_logic lab=vbp_sense}
C {devices/lab_pin.sym} 3520 -550 0 1 {name=l161 sig_type=std_logic lab=vdd}
T {boost sense: one vbp stack unit against 1 uA} 3560 -570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3750 -300 0 0 {name=M47 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3770 -330 0 1 {name=l170 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3730 -300 0 0 {name=l171 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 3770 -270 0 1 {name=l172 sig_type=std_logic lab=vbp_sense}
C {devices/lab_pin.sym} 3770 -300 0 1 {name=l173 sig_type=std_logic lab=vdd}
T {off: boost gate to vdd} 3810 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 -300 0 0 {name=M45 L=8 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3520 -330 0 1 {name=l174 sig_type=std_logic lab=vbp_sense}
C {devices/lab_pin.sym} 3480 -300 0 0 {name=l175 sig_type=std_logic lab=feed}
C {devices/lab_pin.sym} 3520 -270 0 1 {name=l176 sig_type=std_logic lab=sw3}
C {devices/lab_pin.sym} 3520 -300 0 1 {name=l177 sig_type=std_logic lab=vss}
T {4 uA pull-down; the stack carries about 0.4 uA when one unit passes it} 3560 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 -50 0 0 {name=M51 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3520 -80 0 1 {name=l178 sig_type=std_logic lab=sw3}
C {devices/lab_pin.sym} 3480 -50 0 0 {name=l179 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 3520 -20 0 1 {name=l180 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3520 -50 0 1 {name=l181 sig_type=std_logic lab=vss}
T {enable switch} 3560 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 -300 0 0 {name=M48 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4020 -330 0 1 {name=l182 sig_type=std_logic lab=vbp_boost}
C {devices/lab_pin.sym} 3980 -300 0 0 {name=l183 sig_type=std_logic lab=vbp_sense}
C {devices/lab_pin.sym} 4020 -270 0 1 {name=l184 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4020 -300 0 1 {name=l185 sig_type=std_logic lab=vss}
T {inverts the sense, so the boost is on while vbp_sense is low} 4060 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 -550 0 0 {name=M49 L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4020 -580 0 1 {name=l186 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3980 -550 0 0 {name=l187 sig_type=std_logic lab=pfeed}
C {devices/lab_pin.sym} 4020 -520 0 1 {name=l188 sig_type=std_logic lab=vbp_boost}
C {devices/lab_pin.sym} 4020 -550 0 1 {name=l189 sig_type=std_logic lab=vdd}
T {1 uA pull-up} 4060 -570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4250 -300 0 0 {name=M46 L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4270 -330 0 1 {name=l190 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 4230 -300 0 0 {name=l191 sig_type=std_logic lab=vbp_boost}
C {devices/lab_pin.sym} 4270 -270 0 1 {name=l192 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4270 -300 0 1 {name=l193 sig_type=std_logic lab=vss}
T {boost: pulls vbp down until the sense trips. An nfet, because a pfet follower stops near Vtp above vss and the line ends lower} 4310 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4250 -50 0 0 {name=M50 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4270 -80 0 1 {name=l194 sig_type=std_logic lab=vbp_boost}
C {devices/lab_pin.sym} 4230 -50 0 0 {name=l195 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 4270 -20 0 1 {name=l196 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4270 -50 0 1 {name=l197 sig_type=std_logic lab=vss}
T {off: boost to vss} 4310 -70 0 0 0.2 0.2 {}
