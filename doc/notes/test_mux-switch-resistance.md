# Test mux switch resistance

## Symptom

With an nfet_01v8_lvt and a pfet_01v8_lvt of W=2 each in the transmission gate, the on-resistance at 50.3 MHz was 0.7 to 1.5 kΩ at tt but 12 kΩ at ss_cold with inp at 0.9 V. That is more than half of the 20 kΩ series resistor, so the tone current would depend on the switch.

## Cause

The gate passes the amplifier input common mode, 0.55 to 0.9 V, which is mid-rail at 1.62 V. At 0.9 V the nfet has 0.72 V of Vgs and body effect from a 0.9 V source, and the pfet has 0.9 V of Vsg with 0.72 V of reverse body bias. Both sit near threshold at ss_cold. A pfet_01v8 at L=0.15 is worse than the lvt device (119 kΩ at the same point with W=4).

## Fix

The gate now uses nfet_01v8_lvt W=4 L=0.15 and pfet_01v8_lvt W=10 L=0.35, both with nf=2 and the drain on inp, so that inp sees one drain diffusion of each. The worst on-resistance is 2.4 kΩ (ss_cold, 0.9 V). The off capacitance at inp, with 2 fF of wire estimate, rose from 4.2 fF to 6.0 to 6.9 fF.
