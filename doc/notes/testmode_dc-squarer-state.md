# TEST-on supply change read the squarer's state

## Symptom

After the squarer was rebuilt, testmode_dc read a supply current change of -6.7 % from TEST off to TEST on at tt, against ±5 %, and under 0.01 % at the other corners.

## Cause

Both operating points have no input, so the squarer rests latched high or low, as its hysteresis intends. Its pseudo-NMOS stages draw their pull-up current (over 100 µA) in one state only, and at tt the two operating points happened to latch it in opposite states. The amplifier itself had not moved.

## Fix

The testbench wires devglass's three blocks itself, as the upper level does, with the squarer on a supply of its own, so the figure is the change of the amplifier and test mux current. It reads under 0.004 % at every corner.
