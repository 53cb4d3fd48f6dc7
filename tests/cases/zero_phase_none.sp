zero_phase: no crossing, closest approach at +20 deg
R1 a 0 1
V1 a 0 0
.control
op
let index = vector(81)
let phase = (100 - index)*pi/180
let gain = 10^((-30 + 0.1*index)/20)
let loop = gain*cos(phase) + j(1)*gain*sin(phase)
.endc
.include $ROOT/benches/lib/zero_phase.sp
.end
