# Well taps in the squarer

## Symptom

Magic's DRC gave 20 LU.3 errors (p+ diffusion more than 15 µm from an n-tap) on the vdd_sq pfets of the squarer, in the middle of M7, M31 and the tail M40.

## Cause

The vdd_sq well had taps only at its two ends (x = 2.3 µm and 40.6 µm), so the middle of the 39 µm row was about 16 µm from either. The pair wells each have their own tap and were not affected.

## Fix

Each tail (M0, M40, M50) now has an n-tap strip on li just above its diffusion, tied by mcon to the tail's own vdd_sq columns, and the tail wells were raised to cover it. Every pfet diffusion is now within 5 µm of a tap, and the block did not grow.
