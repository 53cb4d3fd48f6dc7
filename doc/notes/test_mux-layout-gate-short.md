# test shorted to vss through the inverter's nfet

## Symptom

`signoff extract signoff/core.toml test_mux` reported that the ports vss and test were shorted, on the substrate's net.

## Cause

The source of M8, the inverter's nfet, was strapped straight down to the vss track on metal1. With one finger at W=0.42 µm the kit places a gate contact below the diffusion, and the strap ran over that contact's metal1 pad, so the gate (test) touched the source (vss).

## Fix

The strap now leaves the source strip sideways and drops to the track 0.35 µm clear of the lower gate pad, and the ring contact moved under it. A quick KLayout connectivity pass (poly, contacts and metals only) showed the short only through the poly-to-licon join, which pointed at a gate pad.
