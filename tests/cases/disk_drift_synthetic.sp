* Drift measurement on a 61 MHz tone of known envelope
.param growth = 1.01
.param rate = {ln(growth)*61e6/300}

* Offset and a fast step-off transient that the windows must skip
Bsignal signal 0 v = 20u*exp(rate*time)*sin(2*pi*61e6*time) + 40u*exp(-time/2n) + 5u
Rload signal 0 1k

.control
tran 81.96p 4.918033u 0 81.96p
let motional = v(signal)
.endc
.include $ROOT/benches/lib/drift.sp
.end
