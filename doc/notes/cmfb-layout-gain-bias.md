# CMFB gain measured off balance

## Symptom

The first cmfb_gain testbench drove both outputs from a common-mode source at a fixed 0.8 V. On the extracted cmfb the gain from the output common mode to vcmfb at 10 kHz then ranged from -36.0 dB at ss_cold to +0.9 dB at ff_hot, and was -9.1 dB at tt.

## Cause

In the closed loop the output common mode settles at the reference, which is 0.83 V at ff_hot, 0.93 V at tt and 1.02 V at ss_cold. With the outputs at 0.8 V the error pair is up to 0.22 V off balance. Its lvt devices run in weak inversion, so nearly all of the tail current flows on the ref side and the pair has little transconductance left. The figure then measured the distance between the reference and 0.8 V rather than the gain of the block.

## Fix

The testbench first finds the operating point with the outputs at 0.8 V and reads the reference (the labelled net ref). It then moves the common-mode source, and the drains of the tia_core load devices that load vcmfb, to that voltage and runs the AC analysis there. cm_gain_db is the gain at this balance point, 2.0 to 3.1 dB over the five corners on the extracted cmfb. The gain at a fixed 0.8 V is still printed as cm_gain_0v8_db.
