test_mux tester tone into the amplifier input load

.param test_level={vdd} tone=0.4
.include $ROOT/benches/lib/tester.sp

vsupply vdd 0 {vdd}
vtest test 0 {test_level}
xtester pad tester amplitude={tone}
xdut vdd 0 test pad inp inn test_mux

* virtual grounds of the amplifier inputs
rloadp inp loadp 2k
rloadn inn loadn 2k
vloadp loadp 0 0.7
vloadn loadn 0 0.7

.control
set num_threads=1

* no tone under test: the MIM must block every DC path into inp
alterparam tone = 0
reset
op
let inp_dc_pa = 1e12*i(vloadp)
echo "inp_dc_pa = $&inp_dc_pa"

* tone under test, then with test low
alterparam tone = 0.4
reset
set level = on
tran 20p 400n 0 20p
.include $ROOT/benches/lib/peak_current.sp

alterparam test_level = 0
reset
set level = off
tran 20p 400n 0 20p
.include $ROOT/benches/lib/peak_current.sp
.endc
.end
