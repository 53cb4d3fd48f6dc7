# Squarer edges moved with a slow supply step

## Symptom

The edge_step testbench (whole circuit, real disk preset at 70 µA, vdd stepped by 50 mV and back) read a squarer share of the clk edge shift, clk_ps_per_mv less dm_ps_per_mv, of +0.077 ps/mV at tt and −0.621 ps/mV at ss_cold. At ss_cold the squarer's delay moved by about −16 ps at once and then kept drifting for more than 300 ns. With vss stepped instead (vdd riding on it) the share was under 0.008 ps/mV at every corner, so only vdd matters.

| Corner | Squarer share, vdd step | Squarer share, vss step |
|---|---|---|
| tt | +0.077 ps/mV | +0.001 ps/mV |
| ss_cold | −0.621 ps/mV | −0.007 ps/mV |
| ss_hot | −0.089 ps/mV | −0.005 ps/mV |
| ff_cold | −0.020 ps/mV | +0.000 ps/mV |
| ff_hot | +0.061 ps/mV | +0.001 ps/mV |

## Cause

Nearly all of the old squarer's 0.93 ns of delay was slewing: compare charged from vss to the mirror level with the tail current, stage and clk charged with line currents, so the delay went as one over the bias current. The bias current itself moves with vdd at ss_cold. A copy of the edge_step deck that saved the bias nodes showed pfeed, the gate line of bias_filter's pfet feeds, sitting 0.147 V above vss at ss_cold, with the nfet that sets its current in triode. pfeed then follows vdd_amp by only 47 mV of the 50 mV step at once and drifts to 44 mV over 300 ns, so vbn_sq rises by 1.7 mV at once and by 3.2 mV after 300 ns, about 4 % of the squarer's current. At tt and ff_cold the same drift is about a tenth as large.

We checked this on the squarer alone. The squarer_step testbench drives the squarer with clipped outputs (1.58 V peak differential at tt, 0.9 V common mode, swing and common mode following vdd as the extracted amplifier's do), and its parameter bias_track makes the vbn_sq current follow the supply. The old squarer read:

| Corner | bias_track 0 | bias_track 0.8 (4 % per 50 mV) |
|---|---|---|
| tt | +0.123 ps/mV | −0.729 ps/mV |
| ss_cold | −0.015 ps/mV | −0.736 ps/mV |
| ff_cold | +0.114 ps/mV | −0.890 ps/mV |

So the whole-circuit −0.62 ps/mV at ss_cold is the bias drift times a current-limited delay, and the +0.12 ps/mV of a steady bias is the clk pull-up (a line current source) crossing a mid-rail level that moves with vdd. Probing each node showed the rest: compare moved −7.7 ps per 50 mV at ss_cold (the tail's headroom and the line nfet near triode), and the output stage +8.4 ps at tt.

## Fix

The squarer was rebuilt so that its timing up to the last stage is set by resistors and capacitors:

- the AC-coupled pfet pair and a second pair have resistor loads to vss (8 kΩ and 10 kΩ), so the zero crossing of each differential output does not depend on the tail current or on vdd;
- the converter (pfet pair into an nfet mirror) has 20 kΩ from compare to the mirror diode, so compare swings about the diode level and crosses it where the pair's currents balance;
- drop is a replica of the mirror diode against half the converter tail, so it switches where compare crosses the diode level;
- the output inverter, whose pull-up grows with vdd, shares the pull-up with 24 line units that do not, so the mid-rail crossing of clk holds over vdd;
- the line nfet is an lvt device with 6 kΩ under it, so the line follows vbn_sq's voltage and moves about half as much as vbn_sq's current.

On the squarer alone the share is now −0.054 ps/mV at ss_cold, −0.036 at ff_cold, −0.015 at tt and +0.001 at ff_hot with a steady bias, and −0.13 ps/mV at the corners with bias_track 0.8. The delay fell from 1.0 to 0.42 ns (0.57 ns with the input's own RC).

In the whole circuit the share is now −0.054 ps/mV at tt, −0.228 at ss_cold, −0.085 at ss_hot, −0.060 at ff_cold and −0.006 at ff_hot, and the squarer's delay 0.26 to 0.52 ns. At ss_cold about −10 ps of the −11.4 ps per 50 mV comes within three disk periods and the rest over 300 ns, where the old squarer drifted by −17 ps after −16 ps at once. The vss step still reads under 0.001 ps/mV. The squarer alone reads less than this because its drive follows the supply as the amplifier's does at tt, while at ss_cold the amplifier's swing follows vdd nearly twice as much (46 mV and 21 mV of common mode per 50 mV). On the squarer alone at ss_cold, with the drive following vdd by 46 mV of swing and 21 mV of common mode and bias_track at 0.8, the share reads −0.144 ps/mV, so about −0.08 ps/mV of the whole-circuit figure has not been traced yet. The runs document has the table.

The rebuild costs some margin elsewhere. The squarer alone draws 3.4 µA at ff_hot with en low, most likely the subthreshold leakage of its lvt pfets (not checked device by device), so the standby current there rose from 0.53 to 3.97 µA against its 5 µA, and power at tt rose from 2.99 to 3.34 mW.

Two other back ends were tried and dropped. Three CMOS inverters after drop read −22 ps per 50 mV at ss_cold, because at −40 C and 1.55 V each inverter's delay falls by about 1.5 % per 10 mV. Switching the clk current source with a pfet gated by drop lost its share of the pull-up at the moment it matters and read −0.34 ps/mV at ss_cold.
