margin: two-pole loop, dc gain 100, poles at 1 MHz and 100 MHz
Vin in 0 dc 0 ac 1
Egain first 0 in 0 {gain}
R1 first pole1 1k
C1 pole1 0 {1/(8*atan(1)*1e3*1e6)}
Ebuffer second 0 pole1 0 1
R2 second pole2 1k
C2 pole2 0 {1/(8*atan(1)*1e3*100e6)}
.param gain=100

.control
ac dec 100 1e3 10e9
let loop = v(pole2)
set figure = pm_deg
.include $ROOT/benches/lib/margin.sp
.endc
.end
