# Model's loop gain 2 to 5 % above the loopgain bench

## Symptom

The model bench printed a small-signal loop gain 2 to 5 % above gain_eff of the loopgain bench at every corner (2.1006 against 2.0360 at tt, 2.3891 against 2.2801 at ss_hot), while its transresistance agreed with the transistors within 0.05 %.

## Cause

The model printed Re(Zamp)/Rx, with Zamp = Z21 − Z11 − Z22 + Z12 the impedance that the motional branch sees. That is a ratio of resistances, not the loop that the loopgain bench breaks. There a test current goes into the input port, and the branch, loaded by the output port, returns T = (Z21 − Z11)/(Rx + Z22 − Z12). Both are one where Zamp = Rx, because T − 1 = (Zamp − Rx)/(Rx + Z22 − Z12), but away from one they differ by about (Z22 − Z12)/Rx and by the phase of that term. With the two-port of the model bench at each corner:

| Corner | Re(Zamp)/Rx | Re T from the two-port | gain_eff, loopgain bench | (Z22 − Z12)/Rx |
|---|---|---|---|---|
| tt | 2.1006 | 2.0360 | 2.0360 | 0.036 + 0.028j |
| ss_cold | 2.3372 | 2.2594 | 2.2594 | 0.036 + 0.029j |
| ss_hot | 2.3891 | 2.2801 | 2.2801 | 0.047 + 0.037j |
| ff_cold | 1.7442 | 1.7107 | 1.7107 | 0.027 + 0.020j |
| ff_hot | 1.7908 | 1.7427 | 1.7427 | 0.036 + 0.025j |

T from the two-port matches gain_eff to its four printed digits, and its phase matches phase_deg to its three printed decimals, at every corner, so nothing else is missing.

## Fix

The model now reports Re T and the phase of T as its loop gain and loop phase, which is the loopgain bench's magnitude times cosine of phase. The growth rate, τ = −2Lx/(Re Zamp + Rx), and the operating point still come from Re Zamp against Rx. The model bench runs the loopgain bench's own deck on the transistors and holds the model to it within 2 % (row model_loop_gain). We first put a disk_open into the two-port deck and opened its motional branch with a 1 PΩ resistor for the two-port runs, but with the branch in the netlist the entries moved by 2e-5 whatever the resistor (1 GΩ to 1 EΩ), so the loop is taken from its own deck instead. The pulling that the model prints moves with the phase, from −1.82 to −1.86 ppm at tt.
