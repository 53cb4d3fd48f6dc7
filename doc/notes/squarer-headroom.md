# Squarer input headroom

## Symptom

The first cut of the squarer coupled the amplifier outputs straight onto the nfet_01v8_lvt gates, with the tail mirrored from vbn_sq (four units of W=2 L=1). At tt with the input common mode at 0.55 V the operating point put the tail node at 16 mV, and clk never left vss.

## Cause

The lvt pair took 0.53 V of Vgs at tt even with the tail starved, and it needs more at ss_cold, so a 0.55 V common mode leaves nothing for the tail, whose Vdsat is about 0.2 V. The amplifier output common mode spans 0.55 to 0.9 V over the corners, so the pair cannot sit at it. A DC-coupled pair also passes the untrimmed amplifier offset straight into the duty cycle. At 0.1 V peak differential, 6 mV of offset already costs 2 %.

## Fix

Each input now goes through 100 fF of cap_mim_m3_1, and each gate is biased from vbn_sq through 200 kΩ of res_high_po (high-pass corner near 8 MHz). The gates then sit one nfet_01v8 Vgs above vss and track the tail's own gate. The input common mode and the amplifier offset drop out of the duty cycle, so the duty figures at 0.55 V and 0.9 V common mode are identical.

Headroom is still tight at ss_cold. The tail node sits at 0.08 V there (0.13 V at tt, 0.21 V at ff_hot), because the lvt pair needs 0.75 V of Vgs against 0.83 V on vbn_sq, and the tail carries 25 µA instead of 40 µA. Raising the gate bias alone would not help much, since the pfet diode loads take about 1.25 V of the 1.62 V supply and leave the pair with 0.29 V. Widening the loads three times moved the tail current only to 26 µA. The duty cycle holds (51.3 % worst), so we left it.

No DC current flows in the bias resistors, and when en is low the bias block pulls vbn_sq to vss, which also turns the pair off.

The MIM top plate faces the amplifier so that its bottom-plate parasitic loads the gate side only. The capacitance seen at inp is about 10 fF at every corner.

## Later

The squarer was rebuilt to make its edges insensitive to the supply (see the note on the squarer and supply bounce). The tail is now a pfet from the local supply, with 0.28 V across it against a Vdsat of 0.20 V at ss_cold, so the headroom problem above is gone.

The squarer was rebuilt once more for slow supply steps (see the note on the squarer and a slow supply step). Its pairs now have resistor loads to vss, so their drains sit between vss and 0.8 V and the tails keep about 0.3 V at ss_cold. A tail near the edge of saturation no longer moves the edges, because the zero crossing of a resistor-loaded pair does not depend on its tail current.
