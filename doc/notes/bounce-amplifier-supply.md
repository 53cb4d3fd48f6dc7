# Clock edges moved with the amplifier's supply

## Symptom

After the squarer was rebuilt, the bounce testbench on the extracted core still read 13.4 ps of clk period spread at ff_cold (44.9 mV of bounce), against our limit of 10 ps and a floor of 1 ps with the logic idle. The other corners read 5 to 9 ps.

## Cause

The amplifier, its CMFB and its bias ran straight from the shared vdd. At the operating amplitude both outputs clip near the rails, and where an output clips it follows its rail, so each ring of the logic's edges (2 nH against 200 pF, near 250 MHz) bent the top of the waveform and moved the next zero crossing. Lowering the preset to 30 µA, where the outputs stay clear of the rails, took the spread to 8.9 ps although the slope at each crossing fell 2.3 times. A DC change of vdd moves the loop phase by only 0.0008° per mV, so it is not the small-signal path.

Three runs at ff_cold (`signoff sim signoff/devglass.toml bounce --corner ff_cold` on copies of the upper level) separated the causes:

| Amplifier supply | Bounce | Spread | ps per mV |
|---|---|---|---|
| vdd, as drawn (baseline) | 44.9 mV | 13.4 ps | 0.30 |
| 100 pF from vdd to vss beside it, no resistor | 31.4 mV | 10.8 ps | 0.34 |
| 10 Ω and 100 pF (ideal elements) | 34.5 mV | 6.0 ps | 0.17 |
| 20 Ω and 50 pF (ideal elements) | 39.2 mV | 6.2 ps | 0.16 |

More decoupling alone lowers the bounce but not the edges' sensitivity; the series resistor is what takes the ringing out.

## Fix

A leaf of its own, amp_supply: the amplifier, CMFB and bias run from vdd_amp, fed from vdd through 20 Ω of metal1 strap (160 squares of 1.5 µm) with an nfet gate decap of 6,000 µm² (about 48 pF) to vss, a corner near 164 MHz. A run of the leaf alone at tt, with a 1.4 mA load, read 28.5 mV of drop and that corner. Every bias line's MIM that references vdd now references vdd_amp, which is the rail its mirror sits on, and at 1 MHz vdd_amp equals vdd, so the supply-rejection rows are unchanged. The psrr bench's headroom row now reads from vdd_amp, where the loads are.

The first sign-off run with amp_supply failed bias_vbp_ripple at every corner (−40.9 dB at ss_hot against −50), because the bias_lines bench still read vbp against vdd. At 1 MHz vdd_amp lags vdd by ωRC, 0.6 %, or −44 dB of the ripple, which the mirror never sees: its gate-source voltage is vbp less vdd_amp. Read against vdd_amp the row gives −54.6 dB at ss_cold, as before.

With it the spread is 5.3 ps at tt, 5.3 at ss_cold, 4.4 at ss_hot, 7.7 at ff_cold and 4.3 at ff_hot (`signoff sim signoff/devglass.toml bounce --corner tt,ss_cold,ss_hot,ff_cold,ff_hot`, extracted core, amp_supply a schematic).

amp_supply is not drawn yet, like the squarer and the test mux.
