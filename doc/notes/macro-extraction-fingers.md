# Whole-circuit benches slowed by the macro's fingers

## Symptom

With the macro drawn and listed with its layout, osc took 586 s at tt on an idle machine (`signoff sim signoff/devglass.toml osc --corner tt`), against 301 to 328 s a corner in the CI run of aee6958. The whole of CI would have run well past 30 minutes.

## Cause

Magic lists every finger of a multi-finger transistor as a device of its own. The macro's flat extraction held 534 fingers: tia_core's tail alone is 150, and the drawn squarer has 89 fingers where its schematic had 36 transistors. The benches step at a fixed T0/200, so the time goes with the work per step. Timing 1.2 µs of osc on copies of the configuration: the flat macro 77.5 s, its leaves' extractions wired by the upper SPICE levels 72.1 s, the same with the squarer's schematic 50.0 s, and the leaves with the squarer's fingers merged 60.8 s.

## Fix

`benches/merge_fingers.py` writes the macro's extraction with each group of parallel fingers (one model, the same gate, bulk, length and width, between the same two nets) as one transistor of the summed width with nf fingers and summed junction areas and perimeters, as the schematic draws it. Every capacitor stays. `make extraction` runs it on `signoff extract`'s netlists of devglass and devglass_amp, and `signoff/devglass.toml` names the results as their `extracted` netlists. The macro becomes 109 transistors, and the 1.2 µs of osc took 14.0 s. At tt the merged netlist gave the loop gain 2.0176 against 2.0181, the phase margins 107.81° and 73.00° against 107.81° and 73.02°, the duty 52.03 % against 52.07 % and the noise 0.6699 against 0.6697 pA/√Hz. Each merged transistor now draws one mismatch sample for its whole area, as the schematic's did, so the psrr seeds read different (83.6 dB worst at tt against 82.8 dB).
