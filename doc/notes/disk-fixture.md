# Disk fixture, pads and bias reference

## Disk model

The disk is modelled on the bench as a series Rx-Lx-Cx branch at f0 = 61 MHz with Rx = 15 kOhm and Q = 130,000. Lx and Cx are computed in `benches/lib/disk.sp` from f0, Q and Rx (Lx = Q Rx/ω0, Cx = 1/(ω0² Lx)) and must stay that way. The half-bandwidth is only 235 Hz, so typing the four-digit values (5.088 H, 1.338 aF) moves the resonance 1.6 kHz down, and at 61 MHz the branch then reads 102.7 kOhm at 81.6° instead of 15 kOhm at 0°.

The electrodes are differential. The drive electrodes sit on the amplifier outputs and the sense electrodes on its inputs. The branch runs from outp through Rx, Lx, Cx, a 0 V sense source (vsense) and a VCVS of value v(inp,inn) into outn, so its current is

i = (v(outp,outn) − v(inp,inn)) / Z

and a CCCS pushes the same current into inp and pulls it out of inn. The voltage on the sense electrodes therefore acts back on the motion as in a real two-port, and the amplifier's input resistance is part of the loop. Each port pair also has 8 fF of feedthrough (C3) from outp to inp and from outn to inn.

| Subcircuit | Ports | Use |
|---|---|---|
| `disk` | outp outn inp inn | closed loop (osc, power, psrr) |
| `disk_open` | outp outn inp inn | loop broken at the CCCS (loopgain) |
| `disk_motion` | outp tail | the shared Rx-Lx-Cx branch with its preset, not used on its own |

Both variants take the parameters f0 (61e6), q (130e3), rx (15k) and ipre (0) per instance, for example `Xdisk outp outn inp inn disk ipre=20u`. The branch current of an instance is read as `i(v.xdisk.vsense)`, positive out of outp. In `disk_open` the bench injects its own test current into inp and inn, and the same vector is the return.

## Preset

The osc and power benches start the tank at 20 uA instead of waiting for start-up. Two current sources inside the branch force ipre through Lx at the operating point, one into the node between Rx and Lx and one out of the node between Lx and Cx. Both step to zero between t = 0 and 2 ps, after which the tank rings from a peak current of ipre. We cannot use `.ic` because the Cx node follows outp through Lx at DC, and `uic` would skip the amplifier's bias point. The default ipre = 0 leaves the sources idle.

## Pads and bias reference

| Subcircuit | Ports | Contents |
|---|---|---|
| `pads` (`benches/lib/pads.sp`) | outp outn inp inn vss | 0.3 pF from each port to vss |
| `iref_src` (`benches/lib/iref.sp`) | vdd iref | 10 uA from vdd into the iref pin, with 1 MOhm and 1 pF from iref to vdd |

Note that 0.3 pF is 8.7 kOhm at 61 MHz.

## Tests

`python3 -m pytest tests/test_disk.py` runs every deck twice, once in plain ngspice and once with the settings signoff puts in its `.spiceinit` (`ngbehavior=hsa`, `numdgt=10`). Both give the same figures.

| Case | Check | Reading |
|---|---|---|
| `disk_ac.sp` | branch at exactly 61 MHz, 15 kOhm within 0.1 % and under 0.5° | 15.000 kOhm, 3e-9° |
| `disk_ac.sp` with four-digit Lx and Cx | must fail the check above | 102.7 kOhm, 81.6° |
| `disk_ac.sp` | current into inp and out of inn equals the branch current | ratios +1 and −1 |
| `disk_ac.sp` | `disk_open` returns no current into inp | 0 |
| `disk_ac.sp` | drive on inp with outputs grounded gives i = −v(inp)/Rx | −15.000 kOhm |
| `disk_pads.sp` | each port | 0.300 pF |
| `disk_iref.sp` | current, output resistance, capacitance | 10.0 uA, 1.00 MOhm, 1.00 pF |

The ring-down test of the preset is described with the drift measurement.

## Problems met

- **`pi` in a `.param`.** The first deck stopped with "Undefined parameter [pi]", because ngspice knows `pi` in B sources and the control language but not in `.param` expressions. The radian frequency is written as `8*atan(1)*f0`.
