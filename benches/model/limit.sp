model limit: fundamentals of v(outp,outn) and v(inp,inn) against the amplitude of a 61 MHz DM input current
.include $ROOT/benches/lib/pads.sp
.include $ROOT/benches/lib/iref.sp
.include $ROOT/benches/lib/clkload.sp
.include $ROOT/benches/lib/tester.sp

.options method=trap
.include $ROOT/benches/lib/klu.sp

Vdd vdd 0 {vdd}
Vss vss 0 0
Ven en 0 {vdd}
Vtest test 0 0
Vlevel vlevel 0 0
Xref vdd iref iref_src
Xtester test_pad tester amplitude=0
Xdut vdd vss iref en test test_pad vlevel inp inn outp outn clk devglass
Xload vdd vss clk clkload
Xpads outp outn inp inn vss pads
C3p outp inp 8f
C3n outn inn 8f

* The motional branch at resonance loads the outputs with Rx
Rbranch outp outn 15k

.param drive=1u
Idrive inn inp dc 0 sin(0 {drive} 61e6)
.save v(outp) v(outn) v(inp) v(inn)

* Each amplitude settles for 20 cycles and is read over the last 5
.control
let period = 1/61e6
compose amplitudes values $AMPLITUDES
let count = length(amplitudes)
let index = 0
while index < count
  let amplitude = amplitudes[index]
  alterparam drive = $&amplitude
  reset
  tran 0.25n 409.84n 0 0.25n
  let vout = v(outp) - v(outn)
  let carrier_cos = vout*cos(2*pi*61e6*time)
  let carrier_sin = vout*sin(2*pi*61e6*time)
  meas tran fourier_cos integ carrier_cos from=327.87n to=409.84n
  meas tran fourier_sin integ carrier_sin from=327.87n to=409.84n
  let fundamental_re = fourier_cos*2/(5*period)
  let fundamental_im = fourier_sin*2/(5*period)
  let vin = v(inp) - v(inn)
  let input_cos = vin*cos(2*pi*61e6*time)
  let input_sin = vin*sin(2*pi*61e6*time)
  meas tran input_fourier_cos integ input_cos from=327.87n to=409.84n
  meas tran input_fourier_sin integ input_sin from=327.87n to=409.84n
  let input_re = input_fourier_cos*2/(5*period)
  let input_im = input_fourier_sin*2/(5*period)
  echo "limit_point $&amplitude $&fundamental_re $&fundamental_im $&input_re $&input_im"
  let index = index + 1
end
.endc
.end
