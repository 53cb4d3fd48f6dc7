# DM edges moved with a slow step of vdd

## Symptom

The edge step testbench (real disk, 70 µA preset, vdd stepped by 50 mV for 20 periods) moved the DM zero crossing of the outputs against the disk current by −0.52 ps/mV at tt, −1.04 at ss_cold, −0.79 at ss_hot and −0.20 at ff_cold and ff_hot. A step of vss, with vdd riding on it, moved it by under 0.001 ps/mV at every corner (−0.01 and −0.06 ps/mV at tt and ss_cold in the bench's first runs).

## Cause

The amplifier, its CMFB and its bias run from vdd_amp, which follows vdd at DC within 28 mV. A copy of the upper level with vdd_amp on its own quiet source, referred to vss, read −0.002 ps/mV at tt and −0.001 at ss_cold, so every part of the shift came in through vdd_amp and none through iref, en or the squarer's load.

At the operating amplitude both outputs clipped near the rails (0.11 to 1.54 V at ss_hot, 0.15 to 1.72 V at ff_hot). The bottom is where the pair leaves saturation, a level referred to vss. The top is where the loads enter triode, and their Vdsat is 0.26 to 0.31 V, so the top moves with vdd_amp, and with it the start of every falling edge. Lowering the preset to 30 µA at tt, which keeps the top off the rail, took the shift to −0.11 ps/mV. The loop phase in AC moves by only 0.0008° per mV of vdd, so the small-signal path is not the cause.

## Fix

A limiter leaf across outp and outn: two nfet_01v8 diodes (W 16 µm, L 0.15 µm), one each way. Above about 0.8 V of DM swing they take the amplifier's excess current, so the DM swing at 70 µA is held at ±0.87 to ±0.97 V over the corners and the top comes down by 0.14 V at ss_hot (0.36 to 1.40 V) and 0.43 V at ff_hot. The level is set by nfet thresholds to the common mode, which the CMFB refers to vss. At rest the diodes see no voltage and only load the outputs with their capacitance, which costs about 1° of DM phase margin at every corner (73.1° at ss_hot) and leaves the loop gain, noise and supply rejection as they were.

| Limiter | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| none | −0.52 | −1.04 | −0.79 | −0.20 | −0.20 |
| W 4 µm | −0.16 | −0.34 | −0.37 | | |
| W 16 µm | −0.04 | −0.15 | −0.14 | −0.03 | −0.03 |

Figures are the DM share in ps/mV for a vdd step (`signoff sim signoff/devglass.toml edge_step`, extracted core). The 4 µm rows ran on a copy of the upper level. The 16 µm limiter costs some loop gain at the 20 µA preset of the drift rows where that swing is largest. At ss_hot osc reads +0.836 % of drift, an implied loop gain of 2.15 against 2.29 without the limiter (+0.938 %), about 6 % less, and +0.907 % with the 4 µm limiter. At ff_cold it reads +0.537 % with or without it. A wider or lvt device would take more. Note that the oscillator now settles at 37 to 44 µA of motional current (osc's operating current, ss_hot to ff_cold) instead of 54 to 77 µA, inside the 20 to 40 µA range that the level control will regulate, so near 40 µA the control will share the work with the limiter.

The ss corners still read about −0.14 ps/mV. There the loads' Vdsat leaves only about 0.3 V of clean upswing above the common mode, less than the swing at the 20 µA preset, so no limiter that spares the drift rows keeps the loads out of triode. Only a supply that holds still against vss removes the rest. A regulator from vdd would have to keep vdd_amp 0.45 V above the common mode of every psrr seed at 1.62 V, where it sits only 0.56 V above it at the worst seed today, which leaves about 0.1 V for its pass device. We did not build one.

## Later: the preset, and a wider limiter

The figures above were taken with the disk preset at 70 µA, the old operating current. With the limiter in place the oscillator settles at 34 to 44 µA, and at 70 µA the limiter was overdriven, so its tops sat lower than at the real operating amplitude. With the preset at 40 µA the 16 µm limiter reads −0.34 ps/mV of DM shift at ss_cold, not −0.15. The limiter is now 32 µm (two 16 µm fingers), which reads −0.26 ps/mV there and −0.20 at ss_hot at 40 µA, and costs about 9 % of loop gain at the 20 µA preset at ss_hot (+0.787 % of drift). The edge step and bounce benches now preset 40 µA. With the rebuilt squarer the clk shift at 40 µA is −0.41 ps/mV at ss_cold and −0.23 at ss_hot, against the row's 0.2 ps/mV, and within −0.06 ps/mV at tt and the fast corners.

That is the third recorded attempt on the row (the 16 µm limiter, the rebuilt squarer, the 32 µm limiter). A still stronger limiter fails elsewhere first: its level is a pair of nfet thresholds, lowest at the fast corners, and there the drift rows need the swing of the 20 µA preset, about 0.74 V of DM, to pass with a loop gain above one. The row stays open at the slow corners with its best figure, until vdd_amp can be held against vss.
