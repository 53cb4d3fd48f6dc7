# Substrate taps too far from the decap fingers

## Symptom

The first drawing of amp_supply put the decap in one guard ring, 25 fingers of 60/4 (`nf 25`). Magic's DRC found 18 LU.2 errors (n-diffusion more than 15 µm from a p-tap) along the middle row of the fingers, and the kit's generator had warned that the fingers may need to be reduced. KLayout's deck has no such rule and passed it.

## Cause

The ring lay at the ends of each 60 µm finger, 30 µm from its middle. Only the fingers within 15 µm of the ring's left and right sides were close enough to a tap. Shorter fingers would have needed about 50 of them for the same gate area, against the 30 or so devices that the extraction may hold.

## Fix

The decap is now five rings of five 60/4 fingers, each about 22.6 µm wide, so every point of diffusion is within 11.3 µm of a ring side. Neighbouring rings overlap on one shared column, which keeps the block at 129 µm wide. The extraction still holds 25 fingers, and the schematic's single device (W=1500, nf=25) matches them after netgen merges the parallel fingers.
