settle: run too short for a 10 us time constant
Ba a 0 v = 2*(1 - exp(-time/10u))
Ra a 0 1k
.control
tran 20n 50u 0 20n
let settle_a = v(a)
let settle_b = v(a)
.endc
.include $ROOT/benches/lib/settle.sp
.end
