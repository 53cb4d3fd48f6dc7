zero_phase: two crossings, the later one higher
R1 a 0 1
V1 a 0 0
* phase falls from +100 to -399 deg; it crosses 0 at index 100 and -360 at index 460
.control
op
let index = vector(500)
let phase = (100 - index)*pi/180
let gain = 10^((-20 + 0.02*index)/20)
let loop = gain*cos(phase) + j(1)*gain*sin(phase)
.endc
.include $ROOT/benches/lib/zero_phase.sp
.end
