v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {limiter: nfet diodes across the outputs} -200 -600 0 0 0.4 0.4 {}
C {devices/iopin.sym} -200 -400 0 0 {name=p1 lab=outp}
C {devices/iopin.sym} -200 -360 0 0 {name=p2 lab=outn}
C {devices/iopin.sym} -200 -320 0 0 {name=p3 lab=vss}
T {At the operating amplitude the outputs clipped on vdd_amp, so a slow step of vdd moved
their zero crossings. These diodes take the amplifier's excess current near 0.9 V
differential instead, a level set by nfet thresholds to the common mode. At rest they
carry nothing.} -200 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -400 0 0 {name=M1
L=0.15
W=32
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
C {devices/lab_pin.sym} 80 -400 0 0 {name=p4 lab=outp}
C {devices/lab_pin.sym} 120 -430 0 1 {name=p5 lab=outp}
C {devices/lab_pin.sym} 120 -370 0 1 {name=p6 lab=outn}
C {devices/lab_pin.sym} 120 -400 0 1 {name=p7 lab=vss}
T {regular vt, two 16 um fingers; W 32 takes a quarter off the DM shift of a slow vdd step that 16 left at ss_cold, for about 9 % of loop gain at the 20 uA preset at ss_hot; lvt conducts at that preset's swing} 40 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -400 0 0 {name=M2
L=0.15
W=32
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
C {devices/lab_pin.sym} 380 -400 0 0 {name=p8 lab=outn}
C {devices/lab_pin.sym} 420 -430 0 1 {name=p9 lab=outn}
C {devices/lab_pin.sym} 420 -370 0 1 {name=p10 lab=outp}
C {devices/lab_pin.sym} 420 -400 0 1 {name=p11 lab=vss}
T {matches M1} 360 -340 0 0 0.2 0.2 {}
