peak_current: sine currents of known amplitude into the two loads
Isignalp 0 loadp sin(0 18u 50.3meg)
Isignaln 0 loadn sin(0 3u 50.3meg)
Vloadp loadp 0 0
Vloadn loadn 0 0

.control
tran 20p 400n 0 20p
set level = known
.include $ROOT/benches/lib/peak_current.sp
.endc
.end
