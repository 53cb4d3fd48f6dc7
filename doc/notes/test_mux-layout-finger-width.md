# Transmission gate drawn at twice its width

## Symptom

The first extraction of test_mux failed LVS on every pass device: M1 and M4 came out as nfet_01v8_lvt W=8 against W=4 in the schematic, and M2 and M5 as pfet_01v8_lvt W=20 against W=10.

## Cause

The kit's generator takes `w` as the width of one finger, while the schematic's W is the total over its `nf` fingers. The script had been written with the schematic's W and nf=2, so every finger was drawn at the full width.

## Fix

The pass devices are generated with `w 2 nf 2` (nfet) and `w 5 nf 2` (pfet). The pfet is now 7.2 µm tall instead of 12.2 µm, so it sits lower in the band and its top gate contacts still land on the test_b track. LVS matches.
