* 61 MHz wine-glass disk, bench LCR model with differential electrodes

* Motional branch shared by both variants. Lx and Cx must stay expressions of
* f0, q and rx. Typed to four digits they put the resonance 1.6 kHz low, about
* seven half-bandwidths off, and the branch is then mostly reactive at 61 MHz.
.subckt disk_motion outp tail f0=61e6 q=130e3 rx=15k ipre=0
.param w0={8*atan(1)*f0}
.param lx={q*rx/w0}
.param cx={1/(w0**2*lx)}
Rx outp series {rx}
Lx series mid {lx}
Cx mid tail {cx}

* Preset of the Lx current. At DC the two sources drive ipre around Lx alone,
* then both step off at t = 0 and the tank rings from that peak. We avoid .ic
* because Cx follows outp through Lx at DC, and uic would skip the bias point.
Ipush 0 series pwl(0 {ipre} 2p 0)
Ipull mid 0 pwl(0 {ipre} 2p 0)
.ends disk_motion

* Closed disk. The branch current is read as i(v.XNAME.vsense), positive out of outp.
.subckt disk outp outn inp inn f0=61e6 q=130e3 rx=15k ipre=0
Xmotion outp tail disk_motion f0={f0} q={q} rx={rx} ipre={ipre}
Vsense tail back 0
Eback back outn inp inn 1
Fsense inn inp Vsense 1
C3p outp inp 8f
C3n outn inn 8f
.ends disk

* Disk with the loop broken at the sense current. The bench drives its own
* test current into inp and inn and reads the return as i(v.XNAME.vsense).
.subckt disk_open outp outn inp inn f0=61e6 q=130e3 rx=15k ipre=0
Xmotion outp tail disk_motion f0={f0} q={q} rx={rx} ipre={ipre}
Vsense tail back 0
Eback back outn inp inn 1
C3p outp inp 8f
C3n outn inn 8f
.ends disk_open
