* Disk alone with every port grounded, ringing down from a 20 uA preset
.include $ROOT/benches/lib/disk.sp
.options method=trap
Xdisk 0 0 0 0 disk ipre=20u

* 300 cycles at no more than T0/200 a step
.control
tran 81.96p 4.918033u 0 81.96p
let motional = i(v.xdisk.vsense)
.endc
.include $ROOT/benches/lib/drift.sp
.end
