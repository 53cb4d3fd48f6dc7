# Model's operating current 15 % high

## Symptom

The first model bench at tt put the model's oscillator at 78.5 µA, against 68.3 µA for the transistors in the same run (Q lowered to 100 in both). That is just inside our 15 % row, with nothing to spare for the other corners.

## Cause

Two things were missing from the limit. The first cut scaled the transresistance by the magnitude of its describing function only, but the fundamental's phase turns from −25° in the linear region to −45° at 80 µA, and only the real part of the loop sustains the disk. More than that, the input impedance is not a fixed virtual ground at large signal. In the describing-function run at tt it grows from 3.4 kΩ at 2 µA to 7.4 kΩ at 80 µA, as the pair's gain compresses, and the branch sees the output less the input. With Z11 held at its small-signal value the model gave the branch about 2 kΩ too much drive near the operating point.

## Fix

The limit run now takes the complex fundamental of both v(outp,outn) and v(inp,inn), and the model applies both describing functions, each with its phase. A phase is applied by mixing the section's output with a copy that leads it by exactly 90° at the carrier. The model's operating current is now 71.3 µA at tt (4.4 % high) and 79.1 µA at ff_cold (2.0 %).
