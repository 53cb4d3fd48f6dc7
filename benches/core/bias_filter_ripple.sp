bias_filter_ripple: vdd ripple on the filtered gate lines, block alone
.include $ROOT/benches/lib/iref.sp

Vdd vdd 0 dc {vdd} ac 1
Vss vss 0 0
Ven en 0 {vdd}
Xref vdd iref iref_src
Xdut vdd vss iref en vbn vbp vbn_sq bias_filter

* Gates of the mirrors on each line, drain and source on the rail that the mirror
* references, so they load the line without drawing current
Xtail vss vbn vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=300 nf=150
Xcmfb_tail vss vbn vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=8 nf=4
Xload_p vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=80 nf=40
Xload_n vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=80 nf=40
Xcmfb_ref vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=1
Xsquarer_line vss vbn_sq vss vss sky130_fd_pr__nfet_01v8 L=1 W=6 nf=3

* Ripple of each line against its own rail per volt on vdd, and the filter's
* attenuation from 10 kHz to 1 MHz
.control
ac dec 50 1e3 100e6
let vbn_ripple = mag(v(vbn))
let vbp_ripple = mag(v(vbp) - v(vdd))
meas ac vbn_low find vbn_ripple at=1e4
meas ac vbp_low find vbp_ripple at=1e4
meas ac vbn_high find vbn_ripple at=1e6
meas ac vbp_high find vbp_ripple at=1e6
let vbn_ripple_db = db(vbn_high)
let vbp_ripple_db = db(vbp_high)
let vbn_filter_db = db(vbn_low/vbn_high)
let vbp_filter_db = db(vbp_low/vbp_high)
print vbn_ripple_db vbp_ripple_db vbn_filter_db vbp_filter_db
.endc
.end
