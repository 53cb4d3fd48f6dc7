model ac: the amplifier's DM two-port at 61 MHz with its pads and the disk's feedthrough
.include $ROOT/benches/lib/pads.sp
.include $ROOT/benches/lib/iref.sp
.include $ROOT/benches/lib/clkload.sp

Vdd vdd 0 {vdd}
Vss vss 0 0
Ven en 0 {vdd}
Vtest test 0 0
Vlevel vlevel 0 0
Xref vdd iref iref_src
Xdut vdd vss iref en test test_pad vlevel inp inn outp outn clk devglass
Xload vdd vss clk clkload
Xpads outp outn inp inn vss pads
C3p outp inp 8f
C3n outn inn 8f

* Tester behind its 50 Ohm source
Vtone tone 0 dc 0 ac 0
Rsource tone test_pad 50

* DM test currents, into inp out of inn and into outp out of outn
Iin inn inp dc 0 ac 1
Iout outn outp dc 0 ac 0

.control
op
let out_cm = (v(outp) + v(outn))/2
let in_cm = (v(inp) + v(inn))/2
print out_cm in_cm

* Input port driven
ac lin 1 61e6 61e6
let z11_re = real(v(inp) - v(inn))
let z11_im = imag(v(inp) - v(inn))
let z21_re = real(v(outp) - v(outn))
let z21_im = imag(v(outp) - v(outn))
print z11_re z11_im z21_re z21_im

* Output port driven
alter @iin[acmag] = 0
alter @iout[acmag] = 1
ac lin 1 61e6 61e6
let z12_re = real(v(inp) - v(inn))
let z12_im = imag(v(inp) - v(inn))
let z22_re = real(v(outp) - v(outn))
let z22_im = imag(v(outp) - v(outn))
print z12_re z12_im z22_re z22_im

* Input noise at the bias point. The noise analysis needs the input source's
* own magnitude back at 1.
alter @iout[acmag] = 0
alter @iin[acmag] = 1
noise v(outp,outn) iin lin 1 61e6 61e6 1
let in_noise = inoise_spectrum
print in_noise

* TEST on. The tone's DM current is the output it gives over the
* transresistance at the tone frequency.
alter vtest dc = $VDD
ac lin 1 50.3e6 50.3e6
let tone_z21_re = real(v(outp) - v(outn))
let tone_z21_im = imag(v(outp) - v(outn))
print tone_z21_re tone_z21_im
alter @iin[acmag] = 0
alter @vtone[acmag] = 1
ac lin 1 50.3e6 50.3e6
let tone_gain = (v(outp) - v(outn))/v(test_pad)
let tone_gain_re = real(tone_gain)
let tone_gain_im = imag(tone_gain)
print tone_gain_re tone_gain_im
.endc
.end
