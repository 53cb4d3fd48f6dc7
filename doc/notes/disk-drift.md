# Envelope drift measurement

The osc bench judges the loop by whether the motional current grows or decays over 300 cycles from its 20 uA preset. With a dead amplifier the disk alone loses exp(−π·300/Q) − 1 = −0.722 % of its amplitude, and a loop gain of 2.4 gives about +1.0 %, so the figure is small and its sign is what counts. The measurement is written once in `benches/lib/drift.sp` and shared by every bench that prints `drift_pct`.

## Definition

The amplitude is taken from the AC power of the Lx current in two windows of four whole 61 MHz cycles:

| Window | From | To |
|---|---|---|
| start | 2 T0 | 6 T0 |
| end | tstop − 4 T0 | tstop |

The first two cycles are skipped to clear the step-off of the preset and the amplifier's first response. In each window we integrate the linear interpolant of the samples (and its square) exactly, subtract the mean, and take A = √(2·power). A window average reads the envelope near its centre, so the ratio is carried along the exponential to t = 0 and to tstop:

drift_pct = 100 · ((A_end/A_start)^(tstop/span) − 1)

where span is the distance between the two windows. For an exponential envelope this is 100·(A(tstop)/A(0) − 1). Using the RMS rather than the peaks makes the result independent of where the time steps fall on the crest, which at T0/200 a step is worth up to 0.012 % of amplitude per reading.

## Use in a bench

The fragment is a `.control` block. It is included after the bench's own `.control` block, which runs the transient and names the Lx current `motional`:

```
Xdisk outp outn inp inn disk ipre=20u
.save i(v.xdisk.vsense)

.control
tran 81.96p 4.918033u 0 81.96p
let motional = i(v.xdisk.vsense)
.endc
.include $ROOT/benches/lib/drift.sp
```

The sense current equals the Lx current once the preset sources are off. The period is fixed at 61 MHz, so a bench that moves f0 gets windows that are not quite whole cycles. The osc and power decks must integrate with `method=trap` at no more than T0/200 a step, because gear damps the tank.

The fragment prints nothing but `drift_pct`. It stops ngspice with exit code 1 and an `Error:` line, so signoff voids the run instead of reading a stale figure, in these cases:

- `motional` is missing or is not from a transient
- the run is shorter than 10 cycles (the skip and both windows)
- a window has no AC power

## Results

All figures below come from `python3 -m pytest tests/test_disk.py` and are identical under plain ngspice and signoff's settings. The same ring deck run through `signoff sim` reads −0.72192 at tt, ss_cold and ff_hot.

| Case | Expected | Reading |
|---|---|---|
| disk ring-down, trap, T0/200 | −0.722 ± 0.03 | −0.7219 |
| same with gear | outside the window | −2.146 |
| same with the ratio inverted | outside the window | +0.727 |
| 61 MHz tone growing 1 % over the run | +1.00 ± 0.02 | +1.0000 |
| same decaying 1 % | −1.00 ± 0.02 | −1.0000 |
| same growing 2 % | outside the +1 % window | +2.0000 |
| +1 % tone with the skip set to zero | outside the window | −9.149 |
| +1 % tone without the mean removed | outside the window | +0.889 |
| no `motional`, 8-cycle run, `op` only | exit code 1, no figure | exit code 1 |

The synthetic tone carries a 5 uA offset and a 40 uA transient decaying in 2 ns, which is why the last two variants fail. The 300-cycle disk run (59,994 time points) takes 0.35 s on one thread, measurement included.

## Problems met

- **Window edges through text.** The first version called `meas rms` with `from=$&...`. The control language prints a vector into a command with six digits, which moved the end window by 0.8 ps and the drift by 0.002 %. The windows are now integrated with vector arithmetic in full precision.
- **meas past the end of the run.** `meas` with `to` beyond tstop returns a value over the data it has instead of failing. The fragment checks the run length itself.
- **`vector(2)` is not zero.** It holds 0 and 1, so a window whose computation failed would have left a power of 1 and passed the check. The powers start from `0*vector(2)`.
- **`source` of a control file.** Calling the fragment with `source` from the bench loaded it as a new, empty circuit. It is included as a second `.control` block instead, which ngspice runs after the first.
