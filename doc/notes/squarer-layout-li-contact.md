# Metal1 around the gate_n contact

## Symptom

KLayout reported m1.5 and Magic 4 met1.5 errors at (16.72, 14.08) µm in the squarer, where the li bar from the B fingers of the input pair meets the gate_n riser.

## Cause

The riser is 0.23 µm wide, so it covered the 0.17 µm mcon by only 0.03 µm on each side, and it stopped 0.03 µm below the mcon. Metal1 must cover an mcon by 0.06 µm on two opposite sides.

## Fix

A 0.29 µm square of metal1 is drawn over the mcon before the riser leaves it.
