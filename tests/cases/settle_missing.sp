settle: no settle_b vector
Ba a 0 v = 2*(1 - exp(-time/10u))
Ra a 0 1k
.control
tran 20n 200u 0 20n
let settle_a = v(a)
.endc
.include $ROOT/benches/lib/settle.sp
.end
