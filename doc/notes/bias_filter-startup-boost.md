# Start-up of the filtered lines

## Symptom

The startup testbench settled in 81 to 86 µs at the slow corners against a limit of 100 µs. Each 40 pF line charged from its 1 µA feed alone, and at ss_cold the vbp stack needs 1.35 V of Vsg.

## Cause and first attempt

We first gave each line a one-unit sense device against 1 µA and a source follower that charges the line until the sense trips. On vbn (an nfet follower from vdd) this settled the line in about 20 µs. On vbp a pfet follower to vss only pulls the line down to about one pfet threshold above vss, while the line has to reach 0.27 V at ss_cold, so the boost stopped far short and the settling time only fell to 70 µs.

## Fix

The vbp boost is an nfet pull-down (W=0.42, L=4) driven through an inverter from the sense node. Its sense is one pfet unit against 4 µA, so it trips when the stack carries about 0.4 µA, and the line finishes on its own feed. Both boosts are off with en low. Settling now takes 25 to 44 µs over the corners on the schematic, and the startup bench holds both boost gates under 0.1 V after start-up, which shows that they let go. The line ripple rows did not move.
