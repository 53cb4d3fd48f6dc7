# Gate-line ripple lost in the bias_filter layout

## Symptom

The first LVS-clean drawing of bias_filter lost 13 dB of ripple rejection. On its block bench (bias_filter_ripple) the extraction read −60 dB on vbn and −57 dB on vbp at tt, against −73 dB and −70 dB on the schematic.

## Cause

Both lines hold 40 pF, so a few femtofarads to the wrong rail already count. We found the culprits by deleting groups of parasitic capacitors from the extracted netlist and rerunning the bench.

| Coupling | Where | Weight |
|---|---|---|
| pfeed to vss and to vss-quiet nets, about 30 fF | pfeed ran on a lower track over the substrate beside vbp_boost, and the enb track ran 0.7 µm under the pfeed gate bar | pfeed no longer follows vdd, so M9 injects current into vbn; deleting pfeed's capacitors moved vbn from −65 dB to −75 dB in an intermediate drawing |
| vbp to vss, 35 fF | a vbp track on the lower side, a top-plate bar over bare substrate, and the C2 plate edges | deleting it moved vbp by 6 dB |
| vbn to vbp, 14 fF | top-plate bars and tracks side by side across the channel | about 2 dB on each line |

The C2 plate edges are partly a model effect. Magic's extraction gives every metal4 plate edge about 15 aF/µm of fringe to the substrate even when the plate sits well inside its own bottom plate. For a 30 × 30 unit this is 1.8 fF from the top plate to vss, unless metal of the unit's own rail lies beside the edge. It does no harm on C1, whose bottom plate is vss anyway.

## Fix

Each line is now wired only over its own rail. vbn runs on the lower tracks, which lie over the substrate, and vbp and pfeed run on the upper tracks over the well. The few terminals on the far row reach their track with one vertical metal2 stub, and the M4 drain lands directly on the pfeed gate bar. Each line's track sits between nets that are quiet against the same rail (feed and sw1 for vbn, vbp_sense and pfeed for vbp), and a vdd track separates the upper set from the lower one.

The C1 columns are joined under the array and the C2 columns in the seam between their two upper rows, so only short pieces of vbn and vbp face each other across the channel, with a vss shield between them. A vdd fill of metal4 on the C2 bottom-plate contacts surrounds the C2 plates at 0.4 µm and takes their edge fringe. The vdd bottom plate also reaches 2 µm past the array on its open sides.

The block bench now reads −70.4 dB on vbn and −66.0 dB on vbp at tt. What is left is mostly the M5 and M46 drain stubs to vbp, which run under the vss plate for about 12 µm each, and the contact-to-gate coupling inside the pfet feed units.
