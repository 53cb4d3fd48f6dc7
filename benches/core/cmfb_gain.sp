cmfb_gain: output common mode to vcmfb at 10 kHz, block alone

Vdd vdd 0 {vdd}
Vss vss 0 0

* Both outputs from one common-mode source, 1 kOhm each
Vcm cm_drive 0 dc {vcm} ac 1
Routp cm_drive outp 1k
Routn cm_drive outn 1k
.param vcm=0.8

* Bias lines as bias_filter makes them: 1 uA into eight stacked nfet
* diodes for vbn, and into ten stacked pfet diodes for vbp
Ibn vdd vbn 1u
Rbn vdd vbn 10meg
xbn1 vbn vbn bn1 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbn2 bn1 vbn bn2 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbn3 bn2 vbn bn3 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbn4 bn3 vbn bn4 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbn5 bn4 vbn bn5 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbn6 bn5 vbn bn6 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbn7 bn6 vbn bn7 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbn8 bn7 vbn 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Ibp vbp 0 1u
Rbp vbp 0 10meg
xbp1 vbp vbp bp1 vdd sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbp2 bp1 vbp bp2 vdd sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbp3 bp2 vbp bp3 vdd sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbp4 bp3 vbp bp4 vdd sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbp5 bp4 vbp bp5 vdd sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbp6 bp5 vbp bp6 vdd sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbp7 bp6 vbp bp7 vdd sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbp8 bp7 vbp bp8 vdd sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbp9 bp8 vbp bp9 vdd sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbp10 bp9 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* vcmfb drives the gates of the tia_core loads (M6, M7), drains held at the
* common mode
Vhold hold 0 dc {vcm}
xload_p hold vcmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=32 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22
xload_n hold vcmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=32 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22

Xdut vdd vss outp outn vcmfb vbn vbp cmfb

.control
* First at the nominal 0.8 V, then with the outputs at the reference, where
* the error pair balances as it does in the closed loop
op
let ref_v = v(xdut.ref)
set balance = $&ref_v
ac dec 20 1e3 1e9
let gain = mag(v(vcmfb)/(0.5*(v(outp) + v(outn))))
meas ac gain_fixed find gain at=1e4
let cm_gain_0v8_db = db(gain_fixed)

alterparam vcm = $balance
reset
op
let vcmfb_v = v(vcmfb)
ac dec 20 1e3 1e9
let gain = mag(v(vcmfb)/(0.5*(v(outp) + v(outn))))
meas ac gain_balanced find gain at=1e4
let cm_gain_db = db(gain_balanced)
let ref_v = op1.ref_v
let vcmfb_v = op2.vcmfb_v
let cm_gain_0v8_db = ac1.cm_gain_0v8_db
print cm_gain_db cm_gain_0v8_db ref_v vcmfb_v
.endc
.end
