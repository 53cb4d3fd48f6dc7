# MIM spacing in the squarer

## Symptom

The first DRC run of the drawn squarer failed in both decks. KLayout found capm.2b between C1 and C2 and capm.2b_a at the vdd_sq stack above C3, and Magic found 14 capm.11 errors at the same two places.

## Cause

C1 and C2 had been stacked with 0.6 µm between their metal3 plates, which is enough for plain metal3. A MIM bottom plate must be 1.2 µm from another bottom plate or from any other metal3 (capm.2b, capm.2b_a), and the capm of a MIM must be 1.34 µm from metal3 of another net (capm.11). The metal3 island of the stack that brings vdd_sq from R5 down to the top plates of C3 sat 0.5 µm above the plate of the top-right unit.

## Fix

C1 and C2 are now 8.7 µm apart centre to centre (1.2 µm between plates, 1.4 µm from each capm to the other plate), with inp and inn still 3 µm apart at the left edge. The vdd_sq island moved up to y = 64 µm, 1.25 µm above the plate. The vss filler between the C3 units needs no such gap because it is the units' own bottom plate.
