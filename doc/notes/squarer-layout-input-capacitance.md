# Input capacitance of the drawn squarer

## Symptom

The squarer_input bench on the squarer's first complete extraction read up to 20.9 fF at each input, against the 15 fF limit of our squarer_input_cap row; the schematic reads 8.6 to 9.2 fF (tt and ff corners).

## Cause

Each input reaches its gate through a coupling capacitor C, so the gate side's capacitance to vss, Cg, shows at the input as C·Cg/(C + Cg): the gate route, the gate bar and the pair's gate wiring (about 5 fF on gate_p), the bias resistor's body and the kit cell's contact strip on the bottom plate. The input route itself adds its own capacitance to vss (1.3 fF on inp). Fitting that expression to the last two runs below (100 and 62 fF at ff_hot) gives Cg near 14 fF and 3.4 fF straight to the input.

## Fix

Three cuts to the layout, then a smaller capacitor:

1. The input pair faces up under the two coupling capacitors, which sit side by side, with gate risers of 2 µm and R1 and R2 under their own plates.
2. The coupling capacitors are painted without the kit cell's contact strip (0.4 fF at each input), and the gate_p bar runs on metal1 clear of the C3a plate.
3. Smaller top electrodes. After these three, 14.2 to 15.7 fF over the corners, ff_hot still over the limit.
4. Coupling capacitors of 5.5 µm squares, 62 fF in place of 100 fF. The series plate now passes less of the gate side to the input: 13.5 to 14.9 fF (ff_hot), the limit met.

The smaller divider raises the offset referred to the input: the squarer_offset row went from -47 to +59 mV over its 60 seeds to -84 to +62 mV, within its ±90 mV. The duty rows stay within 50.3 to 52.7 % (squarer_duty, squarer_enable). These figures come from `signoff sim signoff/devglass.toml` on the squarer's extraction at each corner, outside CI.
