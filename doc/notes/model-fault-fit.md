# The model stopped on the feedback fault instead of counting zero

## Symptom

With the feedback_outputs_swapped fault planted, the model bench printed a dead oscillator and a count of 0 at tt, ss_cold and ff_hot, but exited at ss_hot and ff_cold with "entry 0 lags too far for one pole" (and "entry 3" at ff_cold). A run that gives no value is no catch, so the fault was not caught on count_model.

## Cause

Each two-port entry is fitted as one pole when it lags and one zero when it leads. With Rf from each output to its own side's input the entries turn by about 180°: Z11 at ss_hot was −2904 − 1828j Ω and Z22 at ff_cold −21 − 479j Ω. A one-pole section reaches a lag of only about 87° at 64 steps a cycle (its pole would have to lie outside the unit circle beyond that), so the fit gave up on a circuit that is simply wrong rather than on one the model can't describe.

## Fix

A lag that no stable pole reaches is fitted as its negative, a leading entry, with a zero, and the sign goes into the section's gain. Entries that a stable pole reaches are fitted as before, so the model's figures on the real circuit are unchanged. `tests/cases/model_inverting.par` turns Z11 and Z21 of the typical set by 180°; the model's transresistance matches it, and its count is 0.
