# Model stopped on the swapped-feedback fault

## Symptom

With the limiter in the amplifier, the planted fault that swaps the feedback block's outputs was no longer caught. At tt and ff_hot the model stopped at start-up with "TEST path is not a series RC at 5.03e+07 Hz", so the model bench exited with an error, the count_model row had no value at two corners, and signoff counts a crash as no catch.

## Cause

The model takes the TEST path as the admittance from test_pad into the amplifier's input port, fitted to a series RC. With positive feedback the amplifier's input turns active (z11 of −2880 − j1688 Ω at tt under the fault), and the measured admittance, −2.56e-5 + j9.56e-5 S, has a negative conductance that no RC makes. Before the limiter the latched amplifier happened to give a passive one. Every model run reads the TEST path at start-up, so the bonded count run stopped too, although it never uses the path.

## Fix

The model keeps the series RC wherever the admittance is one, and otherwise models the path by its admittance at the tone frequency alone (the pad voltage and its copy leading by 90 degrees at the tone), with a message. A model test flips the sign of the typical case's conductance and still counts the 16-cycle TEST window within one count. On a copy with the fault planted (`signoff sim signoff/devglass.toml model --corner tt,ff_hot,ss_cold`), the model now runs at each of those corners, its loop gain is negative, the bonded count reads 0, and count_error is 6246.4 against the row's one count. At ss_hot and ff_cold, where the CI run of 35a3e7d already had figures under the fault, count_error read 6246.4 as well.
