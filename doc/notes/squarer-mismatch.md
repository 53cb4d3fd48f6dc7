# Squarer duty cycle under mismatch

## Symptom

The squarer_duty testbench, cut down to one point (0.1 V peak differential, 61 MHz) and run with 10 mismatch samples at tt, gave duty cycles from 42.6 % to 57.5 % at clk (4.5 % sigma), and 3 of the 10 samples fell outside 45 to 55 %. Without mismatch the same point reads 50.0 %. The duty_cycle row of the specification is judged at the corners without mismatch, so this does not fail a row, but it is a yield risk at the smallest amplitude.

## Cause

The input pair is kept small (nfet_01v8_lvt W=4 L=0.15 in two fingers) so that inp and inn see about 10 fF. Its Vt mismatch, with a smaller share from the pfet and nfet mirrors, gives roughly 10 mV of input-referred offset (one sigma). After the 2 kΩ and 0.3 pF source and the AC coupling, a 0.1 V peak differential input arrives as about 88 mV, and an offset Vos moves the duty by asin(Vos/Vp)/π, about 3.6 % per 10 mV. At 0.8 V peak the same offset costs under 0.5 %.

## Status

Not fixed. A larger pair costs input capacitance through the 100 fF coupling capacitor, so it buys little within the 15 fF limit. Longer mirror devices would remove the smaller share but slow the pull-down path, which goes through two mirrors. The real cure is a slow duty-cycle loop that averages clk and trims the comparator threshold. That needs the amplitude range confirmed by the whole-circuit osc runs first, since at the preset 20 µA of motional current the outputs are near 0.8 V peak differential.

## Later

The squarer was rebuilt to make its edges insensitive to the supply (see the note on the squarer and supply bounce). The input pair is now a pfet_01v8_lvt pair of W=4 L=0.35, 2.3 times the gate area of the old nfet pair, so its offset should be about two thirds of what is quoted above. The duty over mismatch seeds has been rerun at the crossings (see the runs document).

In the rebuild for slow supply steps (see the note on the squarer and a slow supply step) the input pair kept its size, and a second pair and a converter with resistor loads follow it. Their offset adds to the input pair's after a gain of about 2, and the duty over mismatch seeds has not been rerun for this circuit.
