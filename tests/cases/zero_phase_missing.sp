zero_phase: no loop vector
R1 a 0 1
V1 a 0 0
.control
op
let other = vector(10)
.endc
.include $ROOT/benches/lib/zero_phase.sp
.end
