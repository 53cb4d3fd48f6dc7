# Duty and delay of the drawn squarer

## Symptom

The first extraction of the squarer (commit 5b03fb3) met every row, but squarer_alone at tt read 51.9 % duty against 50.7 % on the schematic, and the input-to-clk delays were 1.20 ns rising and 1.51 ns falling against 0.34 ns and 0.45 ns. The whole-circuit squarer_duty bench moved by the same 1.2 to 1.9 points.

## Cause

We reran the extracted deck by hand with the wiring capacitors kept on one group of nets at a time. Without any of them it gives 50.7 % and 0.39/0.50 ns, as the schematic does, so the devices are drawn right. With drop's capacitance alone the duty was 52.2 %. drop is the pseudo-NMOS node that M31's line current pulls up, so its rising edge (the falling edge of clk) is slowed by every femtofarad on it, and only that edge. It had 13 fF against the 2 fF estimate of the schematic, 2.9 fF of it to clk, because its channel track ran between the clk and pline tracks and M31 sat 10 µm from the other drop devices. compare and mirror (26 fF each, on tracks across the whole channel) added 0.25 ns to both edges but no duty.

## Fix

The channel 1 tracks were reordered so that drop lies between en_b and en, which do not move. M31 moved to the right end of the pline group, and the converter, hold and enable nfets moved under the third pair, next to the lines to channel 2. drop is now 11.4 fF (1.8 fF to clk) and compare and mirror 19 fF and 18 fF. squarer_alone reads 51.7 % at tt and 52.7 % at ss_cold, with delays of 1.13 ns and 1.42 ns at tt.

Most of what is left is wire under the vss plates of C3, which every track has. Each 20 % of drop's capacitance is worth about 0.3 points of duty, and a further gain would need M31 and M32 beside M30, which moves the whole pfet row.
