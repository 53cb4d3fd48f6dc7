settle: two exponentials, time constants 5u and 10u; the slower sets 46.05 us
Ba a 0 v = 2*(1 - exp(-time/5u))
Bb b 0 v = 0.5*(1 - exp(-time/10u))
Ra a 0 1k
Rb b 0 1k
.control
tran 20n 200u 0 20n
let settle_a = v(a)
let settle_b = v(b)
.endc
.include $ROOT/benches/lib/settle.sp
.end
