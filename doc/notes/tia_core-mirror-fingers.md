# Tail in triode from mismatched mirror fingers

## Symptom

In the first prototype of the amplifier the tail node sat at 58 mV at tt and the supply current was 0.72 mA instead of about 1.4 mA. The CMFB share was fully on and the output common mode still fell.

## Cause

The bias diodes were single narrow devices (W=1) while the tail and loads were wide multi-finger devices. Narrow and wide sky130 devices do not have the same current per micron, so the fixed loads delivered much less than their nominal 75 % of the tail current and the tail was pushed out of saturation.

## Fix

Every mirror is built from one unit finger, W=2 L=0.5, in both the diode and the mirror. The ratios above 1000 come from stacking the diode: the vbn diode is 8 units in series and the vbp diode 10 units in series, each carrying 1 µA, so every tail finger carries 8 µA and every load finger 10 µA. The stack also lowers the diode's gm, which helps the gate-line filter pole.
