# Bounce testbench stopped on a timestep too small

## Symptom

The first bounce testbench stopped at 109.17 ns with "timestep too small" at every corner, once with the logic idle and once with it switching. It ran with a 20 ps maximum step, and the same deck ran to the end at 82 ps.

## Cause

The logic's clock source had a width of 20.63 ns and a period of 41.67 ns, so its third falling corner fell at 109.17 ns, a rounding error away from a 20 ps step. ngspice then shrinks the step towards the breakpoint until it gives up. A source held at zero amplitude still posts its breakpoints.

## Fix

The width and period are now 20.64 ns and 41.68 ns, so every corner of the source lies on the 20 ps grid.
