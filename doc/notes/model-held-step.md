# Model's growth 6 % slower than its time constant

## Symptom

The model test that grows the oscillation from its thermal seed took 159 µs to reach 90 % of the operating amplitude, 5.7 % longer than τ ln(A_op/A_seed) with τ from the model's own parameters, on a limit that is linear up to 0.73 of the operating amplitude.

## Cause

The model computes each output once a step and holds it over the step, and the disk integrates that held drive exactly. A held sample's fundamental lags the samples by half a step, 2.8° at 64 steps a cycle, and is smaller by sinc(θ/2). The lag turns part of the loop's real part into reactance, 27.2 kΩ of loop resistance instead of 27.9 kΩ, and τ depends on what is left over Rx.

## Fix

Each one-pole or one-zero entry is now fitted to the characterised phasor turned forward by half a step and divided by sinc(θ/2), so the held output has exactly that phasor at the carrier. The growth test passes within 5 %, and the transient transresistance agrees with the AC value within 0.05 % and 0.5°.
