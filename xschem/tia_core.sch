v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tia_core: lvt pair with fixed and CMFB loads} -400 -500 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -400 0 0 {name=p_vdd lab=vdd}
C {devices/iopin.sym} -400 -380 0 0 {name=p_vss lab=vss}
C {devices/ipin.sym} -400 -360 0 0 {name=p_inp lab=inp}
C {devices/ipin.sym} -400 -340 0 0 {name=p_inn lab=inn}
C {devices/opin.sym} -400 -320 0 0 {name=p_outp lab=outp}
C {devices/opin.sym} -400 -300 0 0 {name=p_outn lab=outn}
C {devices/ipin.sym} -400 -280 0 0 {name=p_vbn lab=vbn}
C {devices/ipin.sym} -400 -260 0 0 {name=p_vbp lab=vbp}
C {devices/ipin.sym} -400 -240 0 0 {name=p_vcmfb lab=vcmfb}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=0.15 W=64 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {input pair, 16 fingers of 4 um; near 9 uA/um keeps Vgs and the common mode low} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=M2 L=0.15 W=64 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l5 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 420 30 0 1 {name=l7 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 420 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {matches M1} 460 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 250 0 0 {name=M3 L=0.5 W=300 nf=150 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 220 0 1 {name=l9 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 180 250 0 0 {name=l10 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 220 280 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 250 0 1 {name=l12 sig_type=std_logic lab=vss}
T {tail, 150 unit fingers; the vbn diode is a stack of 8 units, so a finger carries 8 uA and more with its higher Vds (1.4 mA in all at tt)} 260 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=M4 L=0.5 W=80 nf=40 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l14 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l15 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {fixed load, 40 unit fingers; the vbp diode is a stack of 10 units, so a finger carries 10 uA and more with its higher Vds (0.52 mA at tt)} 60 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -300 0 0 {name=M5 L=0.5 W=80 nf=40 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -330 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l18 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 420 -270 0 1 {name=l19 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 420 -300 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {matches M4} 460 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -550 0 0 {name=M6 L=0.5 W=32 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -580 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -550 0 0 {name=l22 sig_type=std_logic lab=vcmfb}
C {devices/lab_pin.sym} 20 -520 0 1 {name=l23 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 20 -550 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {CMFB share, about a quarter of the load current (0.18 mA at tt); lvt so vcmfb sits high enough for the CMFB pair} 60 -570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -550 0 0 {name=M7 L=0.5 W=32 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -580 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 -550 0 0 {name=l26 sig_type=std_logic lab=vcmfb}
C {devices/lab_pin.sym} 420 -520 0 1 {name=l27 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 420 -550 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {matches M6} 460 -570 0 0 0.2 0.2 {}
