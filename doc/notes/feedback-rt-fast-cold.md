# Transresistance under 30 kΩ at ff_cold

## Symptom

psrr with 20 seeds at ff_cold, run outside CI, printed a DM transresistance of 29.4 to 29.9 kΩ for every seed, and 29.9 to 30.5 kΩ at the crossing of slow transistors with low passives. Our psrr_transresistance row asks for at least 30 kΩ. In CI the row runs at tt, ss_cold and ss_hot only, so it had never seen the fast corners.

## Cause

Rf is res_high_po, lowest with low passives and cold (positive temperature coefficient). With 2 × 10 kΩ segments it came to 16.8 kΩ at ff_cold on the extraction, and the transresistance follows it. The seeds spread it by only 0.5 kΩ, so this was the corner itself and not a bias fault.

## Fix

Each Rf segment is now 21.2 µm long instead of 20.1 µm, in the schematic and in the layout script. At ff_cold the transresistance is 31.1 kΩ and the loop gain 1.71 (from 1.65). The price is a little more carrier phase, −29.7° at ss_hot against −26.8°.
