* Disk fixture at exactly 61 MHz, driven from each side
.include $ROOT/benches/lib/disk.sp

* Drive on outp, sense electrodes held at ground
Vdrive drive 0 dc 0 ac 1
Xdisk drive 0 sensep sensen disk
Vsensep sensep 0 0
Vsensen sensen 0 0

* Same without the sense current
Xopen drive 0 openp openn disk_open
Vopenp openp 0 0
Vopenn openn 0 0

* Drive on inp, drive electrodes held at ground
Vback back 0 dc 0 ac 1
Xback 0 0 back 0 disk

.control
ac lin 1 61e6 61e6
let z = v(drive)/i(v.xdisk.vsense)
let rx_kohm = mag(z)/1k
let phase_deg = ph(z)*180/pi
let sense_ratio = real(i(vsensep))/real(i(v.xdisk.vsense))
let return_ratio = real(i(vsensen))/real(i(v.xdisk.vsense))
let open_ratio = real(i(vopenp))/real(i(v.xopen.vsense))
let open_kohm = mag(v(drive)/i(v.xopen.vsense))/1k
let back_kohm = real(v(back)/i(v.xback.vsense))/1k
print rx_kohm phase_deg sense_ratio return_ratio open_ratio open_kohm back_kohm
.endc
.end
