v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 -360 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -200 -320 0 0 {name=p3 lab=test}
C {devices/iopin.sym} -200 -280 0 0 {name=p4 lab=test_pad}
C {devices/iopin.sym} -200 -240 0 0 {name=p5 lab=inp}
C {devices/iopin.sym} -200 -200 0 0 {name=p6 lab=inn}
T {The inn branch copies the inp branch in its off state, so both inputs see the same load.
M3 and M6 hold the switch side of each MIM at vss while its gate is off, because that
plate has no DC path otherwise.} -200 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 -400 0 0 {name=R1
L=39.9
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -430 0 1 {name=p7 lab=test_pad}
C {devices/lab_pin.sym} 0 -370 0 1 {name=p8 lab=res_p}
C {devices/lab_pin.sym} -20 -400 0 0 {name=p9 lab=vss}
T {20 k sets the tone current} -40 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 -400 0 0 {name=C1 model=cap_mim_m3_1 W=22.2 L=22.2 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 260 -430 0 1 {name=p10 lab=switch_p}
C {devices/lab_pin.sym} 260 -370 0 1 {name=p11 lab=res_p}
T {2 pF blocks the tester DC, bottom plate on res_p} 220 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 -400 0 0 {name=M1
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
C {devices/lab_pin.sym} 540 -430 0 1 {name=p12 lab=inp}
C {devices/lab_pin.sym} 500 -400 0 0 {name=p13 lab=test}
C {devices/lab_pin.sym} 540 -370 0 1 {name=p14 lab=switch_p}
C {devices/lab_pin.sym} 540 -400 0 1 {name=p15 lab=vss}
T {nf=2 puts one drain on inp} 480 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 -400 0 0 {name=M2
L=0.35
W=10
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 800 -430 0 1 {name=p16 lab=switch_p}
C {devices/lab_pin.sym} 760 -400 0 0 {name=p17 lab=test_b}
C {devices/lab_pin.sym} 800 -370 0 1 {name=p18 lab=inp}
C {devices/lab_pin.sym} 800 -400 0 1 {name=p19 lab=vdd}
T {under 2.5 k at ss_cold, 0.9 V} 740 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 -400 0 0 {name=M3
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
C {devices/lab_pin.sym} 1060 -430 0 1 {name=p20 lab=switch_p}
C {devices/lab_pin.sym} 1020 -400 0 0 {name=p21 lab=test_b}
C {devices/lab_pin.sym} 1060 -370 0 1 {name=p22 lab=vss}
C {devices/lab_pin.sym} 1060 -400 0 1 {name=p23 lab=vss}
T {grounds the floating plate when off} 1000 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1300 -400 0 0 {name=R2
L=39.9
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1300 -430 0 1 {name=p24 lab=test_pad}
C {devices/lab_pin.sym} 1300 -370 0 1 {name=p25 lab=res_n}
C {devices/lab_pin.sym} 1280 -400 0 0 {name=p26 lab=vss}
T {copy of R1} 1260 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -140 0 0 {name=C2 model=cap_mim_m3_1 W=22.2 L=22.2 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 0 -170 0 1 {name=p27 lab=switch_n}
C {devices/lab_pin.sym} 0 -110 0 1 {name=p28 lab=res_n}
T {copy of C1} -40 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 -140 0 0 {name=M4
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
C {devices/lab_pin.sym} 280 -170 0 1 {name=p29 lab=inn}
C {devices/lab_pin.sym} 240 -140 0 0 {name=p30 lab=vss}
C {devices/lab_pin.sym} 280 -110 0 1 {name=p31 lab=switch_n}
C {devices/lab_pin.sym} 280 -140 0 1 {name=p32 lab=vss}
T {copy of M1, always off} 220 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 -140 0 0 {name=M5
L=0.35
W=10
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 540 -170 0 1 {name=p33 lab=switch_n}
C {devices/lab_pin.sym} 500 -140 0 0 {name=p34 lab=vdd}
C {devices/lab_pin.sym} 540 -110 0 1 {name=p35 lab=inn}
C {devices/lab_pin.sym} 540 -140 0 1 {name=p36 lab=vdd}
T {copy of M2, always off} 480 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 -140 0 0 {name=M6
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
C {devices/lab_pin.sym} 800 -170 0 1 {name=p37 lab=switch_n}
C {devices/lab_pin.sym} 760 -140 0 0 {name=p38 lab=vdd}
C {devices/lab_pin.sym} 800 -110 0 1 {name=p39 lab=vss}
C {devices/lab_pin.sym} 800 -140 0 1 {name=p40 lab=vss}
T {copy of M3, always on} 740 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 -140 0 0 {name=M7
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
C {devices/lab_pin.sym} 1060 -170 0 1 {name=p41 lab=vdd}
C {devices/lab_pin.sym} 1020 -140 0 0 {name=p42 lab=test}
C {devices/lab_pin.sym} 1060 -110 0 1 {name=p43 lab=test_b}
C {devices/lab_pin.sym} 1060 -140 0 1 {name=p44 lab=vdd}
T {makes test_b} 1000 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -140 0 0 {name=M8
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
C {devices/lab_pin.sym} 1320 -170 0 1 {name=p45 lab=test_b}
C {devices/lab_pin.sym} 1280 -140 0 0 {name=p46 lab=test}
C {devices/lab_pin.sym} 1320 -110 0 1 {name=p47 lab=vss}
C {devices/lab_pin.sym} 1320 -140 0 1 {name=p48 lab=vss}
T {makes test_b} 1260 -90 0 0 0.2 0.2 {}
