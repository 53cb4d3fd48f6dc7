tian: two injections on a loop with a known return ratio
* gm from A to out, out loaded by R1, C1 and C2 + Rx; Rb back to B; A loaded by Ra || Ca
.include $ROOT/benches/lib/tian.sp
Ra A 0 2k
Ca A 0 0.5p
G1 out 0 A 0 10m
R1 out 0 10k
C1 out 0 1p
C2 out x 2p
Rx x 0 300
Rb out B 1k
Vx A B dc 0 ac {voltage}
Ix 0 A dc 0 ac {1 - voltage}
.param voltage=1

.control
ac lin 1 30e6 30e6
let tv = -v(B)/v(A)
alterparam voltage=0
reset
ac lin 1 30e6 30e6
let loop = tian(ac1.tv, i(vx))

* return ratio of G1 worked by hand
let s = 2*pi*30e6*j(1)
let za = 1/(1/2k + s*0.5p)
let zout = 1/(1/10k + s*1p + 1/(1/(s*2p) + 300) + 1/(1k + za))
let known = 10m*zout*za/(za + 1k)
let magnitude_error = mag(loop)/mag(known) - 1
let phase_error_deg = 180/pi*(ph(loop) - ph(known))
let loop_mag = mag(loop)
print loop_mag magnitude_error phase_error_deg
.endc
.end
