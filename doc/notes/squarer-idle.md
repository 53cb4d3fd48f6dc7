# Squarer resting level with no input

## Symptom

With the amplifier outputs held at a steady 0.7 V and en high, clk settled at 1.50 V at tt instead of a rail, and the compare node sat at 0.85 V. At ff_hot clk happened to rest near vss. ngspice has no noise in a transient, so the run looked static, but on silicon the NAND would sit at its threshold with crowbar current, and noise could toggle clk. A dead oscillator could then read out as a nonzero count in the production test.

## Cause

The push-pull output stage has no preferred state at balance. With no input, its output drifts to wherever the pull-up and pull-down currents match, which can be anywhere near the NAND threshold.

## Fix

M16 and M17 add a quarter of the M3 current to the pull-up while clk is high, and M18 and M19 add a matching share of the M7 current to the pull-down while clk is low. This latches compare towards the rail that clk already holds, with a few millivolts of input-referred hysteresis. The hysteresis delays both edges by the same time for a sine input, so the duty cycle moves little. Over the five corners the duty cycle now spans 49.0 to 50.9 %, against 49.2 to 51.3 % before. The squarer_idle testbench now shows clk at a rail, within 0.1 mV, at every corner. Both extra paths carry no current when en is low, because vbn_sq is then at vss.

## Later

The squarer was rebuilt to make its edges insensitive to the supply (see the note on the squarer and supply bounce). Its hysteresis works the same way: a quarter of a line unit (M9, M10) pulls compare up while clk is high and a quarter of a vbn_sq unit (M11, M12) pulls it down while clk is low. clk still rests at a rail with no input at every corner.

In the rebuild for slow supply steps (see the note on the squarer and a slow supply step) M9 to M12 act on compare in the same way, switched by drop. clk still holds still with no input (0 mV of swing at every corner), but it now rests at its low level of 0.14 to 0.39 V rather than at vss, because the 24 line units of M7 stay on against the output nfet. That is a valid low for the clkbuf_4. It costs up to 0.6 mA at rest, and it is the next thing to improve in this stage.
