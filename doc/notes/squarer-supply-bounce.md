# Squarer edges moved with the supply

## Symptom

With the logic that shares vdd bouncing it by 26 to 40 mV, the bounce testbench read a clk period spread of 14 ps peak-to-peak at tt and 18 ps at ss_cold, against 1 ps without the bounce. The squarer alone, driven by ideal sines and a ±13 mV square bounce on its supply, read 28 ps at ss_cold.

## Cause

The delay from the input zero crossing to the clk edge was about 400 ps, and every stage after the pair had a threshold or a current that followed vdd. The pfet mirror loads and the NAND and inverter took 0.4 ps/mV at DC, and the fast edges of the bounce coupled into the compare node on top of that. At ss_cold the output inverter's pfet only turns on once clk_b has fallen to vdd less a threshold of about 0.8 V, so its edge moved one for one with vdd on a slow clk_b slope. Splitting the supplies in the whole-circuit run showed that the squarer set the spread (18 ps with only the squarer bounced), and that the amplifier alone gave 7 ps.

Filtering the old squarer's supply through 1 kΩ and 10 pF only took it from 28 to 25 ps, because a 24 MHz bounce is barely above such a pole and the squarer was sensitive at DC.

## Fix

The squarer was rebuilt so that no edge depends on vdd:

- a pfet input pair in its own well, with its tail from a pfet line, drives an nfet mirror, so compare is a current node referenced to vss;
- two pseudo-NMOS stages follow, whose pull-ups are line currents and whose thresholds are nfet thresholds to vss;
- the first stage's nfet is a replica of the mirror at its balance current, so it switches where compare balances and the duty holds at 0.1 V of input;
- the pfet line is a diode on a local supply, vdd_sq, fed from vdd through 200 Ω with 5.4 pF to vss, which takes the fast edges out.

The squarer alone now reads 3 to 5 ps over the corners under the same square bounce, and the whole circuit 7 to 8.3 ps (the amplifier's own share). The pfet pair also moved the tail headroom problem: the tail is now a pfet from vdd_sq, and it keeps 0.28 V against a Vdsat of 0.20 V at ss_cold.

## Later

A slow step of vdd still moved these edges, through the bias current (see the note on the squarer and a slow supply step), and the squarer was rebuilt around resistor-loaded pairs. vdd_sq and its filter are unchanged.
