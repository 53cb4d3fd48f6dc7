v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {feedback: Rf with lead capacitance and level-control shunts} -400 -500 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -400 0 0 {name=p_inp lab=inp}
C {devices/iopin.sym} -400 -380 0 0 {name=p_inn lab=inn}
C {devices/iopin.sym} -400 -360 0 0 {name=p_outp lab=outp}
C {devices/iopin.sym} -400 -340 0 0 {name=p_outn lab=outn}
C {devices/ipin.sym} -400 -320 0 0 {name=p_vlevel lab=vlevel}
C {devices/iopin.sym} -400 -300 0 0 {name=p_vss lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 -100 0 0 {name=R1 L=21.2 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -130 0 1 {name=l1 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 0 -70 0 1 {name=l2 sig_type=std_logic lab=rn}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l3 sig_type=std_logic lab=vss}
T {Rf, two 10.6 kOhm segments a side: 21 kOhm keeps Rt above 30 kOhm at ff_cold, where Rf is lowest} 30 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 100 0 0 {name=R2 L=21.2 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 70 0 1 {name=l4 sig_type=std_logic lab=rn}
C {devices/lab_pin.sym} 0 130 0 1 {name=l5 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} -20 100 0 0 {name=l6 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 300 -100 0 0 {name=R3 L=21.2 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 -130 0 1 {name=l7 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 300 -70 0 1 {name=l8 sig_type=std_logic lab=rp}
C {devices/lab_pin.sym} 280 -100 0 0 {name=l9 sig_type=std_logic lab=vss}
T {matches R1} 330 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 300 100 0 0 {name=R4 L=21.2 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 70 0 1 {name=l10 sig_type=std_logic lab=rp}
C {devices/lab_pin.sym} 300 130 0 1 {name=l11 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 280 100 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=C1 model=cap_mim_m3_1 W=2.2 L=2.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -30 0 1 {name=l13 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 600 30 0 1 {name=l14 sig_type=std_logic lab=inp}
T {about 10 fF lead across Rf; holds the DM phase margin against the input pad} 630 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=C2 model=cap_mim_m3_1 W=2.2 L=2.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 0 1 {name=l15 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 800 30 0 1 {name=l16 sig_type=std_logic lab=inn}
T {matches C1} 830 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 350 0 0 {name=M1 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 320 0 1 {name=l17 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} -20 350 0 0 {name=l18 sig_type=std_logic lab=vlevel}
C {devices/lab_pin.sym} 20 380 0 1 {name=l19 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 20 350 0 1 {name=l20 sig_type=std_logic lab=vss}
T {triode shunt for the level control; off while vlevel is at vss} 60 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 350 0 0 {name=M2 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 320 0 1 {name=l21 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 280 350 0 0 {name=l22 sig_type=std_logic lab=vlevel}
C {devices/lab_pin.sym} 320 380 0 1 {name=l23 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 320 350 0 1 {name=l24 sig_type=std_logic lab=vss}
T {matches M1} 360 330 0 0 0.2 0.2 {}
