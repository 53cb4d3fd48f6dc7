# make check over 30 minutes

## Symptom

`.ci/run` on a clean clone of c6c3a88 took 31 min 6 s on this machine's 8 cores, and the CI of that stop took 36 min, against the 30 minutes that the issues ask of `make check`.

## Cause

The whole-circuit benches (osc, testmode, startup, bounce) simulate the extracted core, one MOS instance for each drawn finger, at steps set by each bench's maximum step, so device loading sets their time. They used 14,600 CPU-seconds of ngspice in all. bounce ran its two transients, the logic switching and idle, one after the other in one run of 10 minutes, and its runs were the last to start, so the end of the spec check had bounce alone on five cores. In the fault check, the model bench ran its four decks and five model runs one after another at each corner, two corners at a time.

## Fix

- KLU in the decks with long transients (osc, bounce, testmode, power and the model's limit and op decks): the same figures, a sixth to a quarter less time.
- testmode steps at most T/200 of the tone, as osc does for the disk: the same count.
- osc's duty run starts from 60 uA, inside the 54 to 78 uA of the corners, and runs 3 us in place of 5 us; the settled row still reads 0.018 % at tt.
- The bounce floor is its own run of the same deck with the logic idle (the floor row sets `logic_level = 0`), so the two transients run side by side.
- The model bench runs its decks, the describing function as three decks of three amplitudes, and then its model runs, four at a time.
- The unit tests run on four workers.
- startup runs without the disk's motional branch, which is open at DC and only rang at the ramp's kick: settling within 0.4 % of the times with it, in 11 s in place of 170 s.

bounce with five periods of settling in place of twenty gave the same spreads within 0.1 ps at tt and ff_cold, but failed its floor row at ss_hot in CI (2.01 ps): at the slow corners the period is still moving for the first 13 periods. Later the floor turned out to be set by meas's six digits (the note on the period spread floor). Measured in full precision, 12 periods of settling gave the same idle spread as 20 at tt (0.70 ps) and 0.14 against 0.08 ps at ss_hot, so bounce now settles for 12 periods, 1.22 µs in all.

The sign-off configurations now run side by side: core.toml's minute of DRC, LVS and extraction shares the cores with the start of devglass.toml.

With the first six changes alone the clean-clone run took 27 min 42 s: the model fault gained 197 s, but the spec check gained nothing, because bounce's ten runs started last and two of them ran after the other eight.

Wider fingers, device bypass and a coarser bounce step were tried and not kept: the first moves the mirror ratios of the unit-finger bias, and the other two lift the bounce floor over its row.

## Result

The clean-clone run of 3a53ac2 passed in 29 min 57 s, with the machine about 30 % slower than in the 27 min 42 s run earlier that day. The margin is 3 s, so a slower machine still goes over. What is left is mostly the locked osc and testmode runs and bounce's ten runs on eight cores.

The clean-clone run of 1b2d096, with the two changes above, passed in 21 min 44 s (1,085 s of spec check, 184 s of faults). The machine ran much faster in that run (osc 301 to 328 s a corner against 472 to 501 s in the run of 3a53ac2), so most of the gain is its pace, and the time of this work at the slower pace was not measured. bounce's ten runs still start last and end the spec check.
