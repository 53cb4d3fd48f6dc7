# Duty measurement read near zero

## Symptom

The duty measurement read 0.83 % on a 40 % test pulse.

## Cause

The share of each time step above the threshold was clamped to [0, 1] with (s + 1 - |s - 1|)/2. On a flat step both ends are above the threshold, the ratio is about 1e30, and the sum cancels to 0 in double precision, so every step wholly above the threshold counted as low.

## Fix

Flat steps are taken by comparison with the threshold, and the clamp of the others is done with comparisons, which is exact. The tests in tests/test_measure.py read 40.003 % and 60.007 % on known pulses.
