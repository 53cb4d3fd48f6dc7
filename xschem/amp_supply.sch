v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 -360 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -200 -320 0 0 {name=p3 lab=vdd_amp}
T {Local supply of the amplifier, its CMFB and its bias. The logic on the shared vdd rings it
at a few hundred MHz after each edge; at the operating amplitude the outputs clip near
vdd_amp, so that ringing moved the clock edges. The corner of R1 to R4 and M1 is near 160 MHz.
It does nothing at 1 MHz, where the filtered bias lines hold the supply rejection.} -200 -600 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_generic_m1.sym} 0 -400 0 0 {name=R1
W=1.5
L=60
model=res_generic_m1
mult=1}
C {devices/lab_pin.sym} 0 -430 0 1 {name=p10 lab=vdd}
C {devices/lab_pin.sym} 0 -370 0 1 {name=p11 lab=seg1}
C {sky130_fd_pr/res_generic_m1.sym} 60 -400 0 0 {name=R2
W=1.5
L=60
model=res_generic_m1
mult=1}
C {devices/lab_pin.sym} 60 -430 0 1 {name=p12 lab=seg1}
C {devices/lab_pin.sym} 60 -370 0 1 {name=p13 lab=seg2}
C {sky130_fd_pr/res_generic_m1.sym} 120 -400 0 0 {name=R3
W=1.5
L=60
model=res_generic_m1
mult=1}
C {devices/lab_pin.sym} 120 -430 0 1 {name=p14 lab=seg2}
C {devices/lab_pin.sym} 120 -370 0 1 {name=p15 lab=seg3}
C {sky130_fd_pr/res_generic_m1.sym} 180 -400 0 0 {name=R4
W=1.5
L=60
model=res_generic_m1
mult=1}
C {devices/lab_pin.sym} 180 -430 0 1 {name=p16 lab=seg3}
C {devices/lab_pin.sym} 180 -370 0 1 {name=p17 lab=vdd_amp}
T {20 ohm of metal1 strap, 160 squares; about 30 mV drop.
Drawn as four 60 um segments in series, so it fits under the bias MIM} -40 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -400 0 0 {name=M1
L=4
W=1500
nf=25
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 280 -400 0 0 {name=p6 lab=vdd_amp}
C {devices/lab_pin.sym} 320 -430 0 1 {name=p7 lab=vss}
C {devices/lab_pin.sym} 320 -370 0 1 {name=p8 lab=vss}
C {devices/lab_pin.sym} 320 -400 0 1 {name=p9 lab=vss}
T {Gate decap, 6000 um2 in inversion, about 50 pF;
L=4 keeps its channel under 1 ohm at 160 MHz.
25 fingers of 60 um in five tap rings, the gate area of the 300 copies
of 5 um it replaces, so the extraction holds 25 devices rather than 300} 240 -340 0 0 0.2 0.2 {}
