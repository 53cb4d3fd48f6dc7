v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cmfb: resistive CM sense and error pair driving the load share} -400 -500 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -400 0 0 {name=p_vdd lab=vdd}
C {devices/iopin.sym} -400 -380 0 0 {name=p_vss lab=vss}
C {devices/ipin.sym} -400 -360 0 0 {name=p_outp lab=outp}
C {devices/ipin.sym} -400 -340 0 0 {name=p_outn lab=outn}
C {devices/opin.sym} -400 -320 0 0 {name=p_vcmfb lab=vcmfb}
C {devices/ipin.sym} -400 -300 0 0 {name=p_vbn lab=vbn}
C {devices/ipin.sym} -400 -280 0 0 {name=p_vbp lab=vbp}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -100 0 0 {name=R1 L=96 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -130 0 1 {name=l1 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 0 -70 0 1 {name=l2 sig_type=std_logic lab=cm}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l3 sig_type=std_logic lab=vss}
T {CM sense, 100 kOhm; loads each output far less than Rf} 30 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 -100 0 0 {name=R2 L=96 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 -130 0 1 {name=l4 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 200 -70 0 1 {name=l5 sig_type=std_logic lab=cm}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l6 sig_type=std_logic lab=vss}
T {matches R1} 230 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -100 0 0 {name=C1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -130 0 1 {name=l7 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 400 -70 0 1 {name=l8 sig_type=std_logic lab=cm}
T {50 fF across R1, feed-forward zero} 430 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 550 -100 0 0 {name=C2 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 550 -130 0 1 {name=l9 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 550 -70 0 1 {name=l10 sig_type=std_logic lab=cm}
T {matches C1} 580 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=M1 L=0.15 W=16 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l11 sig_type=std_logic lab=dummy}
C {devices/lab_pin.sym} -20 200 0 0 {name=l12 sig_type=std_logic lab=cm}
C {devices/lab_pin.sym} 20 230 0 1 {name=l13 sig_type=std_logic lab=etail}
C {devices/lab_pin.sym} 20 200 0 1 {name=l14 sig_type=std_logic lab=vss}
T {error pair, weak inversion for gm} 60 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 200 0 0 {name=M2 L=0.15 W=16 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 170 0 1 {name=l15 sig_type=std_logic lab=vcmfb}
C {devices/lab_pin.sym} 280 200 0 0 {name=l16 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 320 230 0 1 {name=l17 sig_type=std_logic lab=etail}
C {devices/lab_pin.sym} 320 200 0 1 {name=l18 sig_type=std_logic lab=vss}
T {matches M1} 360 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -350 0 0 {name=M3 L=0.5 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -380 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -350 0 0 {name=l20 sig_type=std_logic lab=dummy}
C {devices/lab_pin.sym} 20 -320 0 1 {name=l21 sig_type=std_logic lab=dummy}
C {devices/lab_pin.sym} 20 -350 0 1 {name=l22 sig_type=std_logic lab=vdd}
T {balances the drain of M1} 60 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -350 0 0 {name=M4 L=0.5 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -380 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 -350 0 0 {name=l24 sig_type=std_logic lab=vcmfb}
C {devices/lab_pin.sym} 320 -320 0 1 {name=l25 sig_type=std_logic lab=vcmfb}
C {devices/lab_pin.sym} 320 -350 0 1 {name=l26 sig_type=std_logic lab=vdd}
T {diode of the CMFB share, 2 of its 8 uA fingers} 360 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 150 450 0 0 {name=M5 L=0.5 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 170 420 0 1 {name=l27 sig_type=std_logic lab=etail}
C {devices/lab_pin.sym} 130 450 0 0 {name=l28 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 170 480 0 1 {name=l29 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 170 450 0 1 {name=l30 sig_type=std_logic lab=vss}
T {4 tail units, 32 uA} 210 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -350 0 0 {name=C3 model=cap_mim_m3_1 W=30 L=30 MF=3 spiceprefix=X}
C {devices/lab_pin.sym} 600 -380 0 1 {name=l31 sig_type=std_logic lab=vcmfb}
C {devices/lab_pin.sym} 600 -320 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {5.4 pF to vdd: dominant pole of the CM loop, and the share gate follows vdd} 630 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -350 0 0 {name=M6 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -380 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 -350 0 0 {name=l34 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 820 -320 0 1 {name=l35 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 820 -350 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {one load unit, about 13 uA into the reference} 860 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 -50 0 0 {name=R3 L=17.3 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 -80 0 1 {name=l37 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 800 -20 0 1 {name=l38 sig_type=std_logic lab=replica}
C {devices/lab_pin.sym} 780 -50 0 0 {name=l39 sig_type=std_logic lab=vss}
T {18 kOhm, about 0.23 V above the replica} 830 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 250 0 0 {name=M7 L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 220 0 1 {name=l40 sig_type=std_logic lab=replica}
C {devices/lab_pin.sym} 780 250 0 0 {name=l41 sig_type=std_logic lab=replica}
C {devices/lab_pin.sym} 820 280 0 1 {name=l42 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 250 0 1 {name=l43 sig_type=std_logic lab=vss}
T {replica of the pair at about its current density} 860 230 0 0 0.2 0.2 {}
