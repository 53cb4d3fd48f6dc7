# li spacing in feedback after the longer Rf

## Symptom

CI on a clean clone failed the core's DRC: KLayout found 6 and Magic 20 li.3 spacing errors in feedback, near the bottom corners of the Rf array's guard ring (about y = −12.8 µm). `signoff run signoff/core.toml` had passed before Rf was lengthened, and was not run again after that change.

## Cause

The two li straps that tie the shunt rings to the array ring ended at a fixed y of −12.7 µm. That was inside the ring's bottom li for 20.1 µm segments. With 21.2 µm segments the ring moved down by 0.55 µm, so the straps poked 0.46 µm into the ring, next to the end contacts of the outer resistors.

## Fix

The layout script now takes the segment length once (`rf_l`), and the straps end at −rf_l/2 − 2.6 µm, inside the ring's bottom li for any length. The core's DRC, LVS and extraction pass again (`signoff run signoff/core.toml`). The core configuration is now run after every change to a layout script or to a drawn leaf.
