# Lone gate contacts in the input pair

## Symptom

The first drawing of tia_core had 60 Magic DRC errors of metal1 minimum area (met1.6), all on gate contacts of the input pair on the side away from the gate channel.

## Cause

The kit's generator cannot fit a row of poly contacts on fingers shorter than 0.26 µm, so an L=0.15 device gets its gate contacts on alternate sides, top for one finger and bottom for the next. We collect every gate of a unit on the channel side with a poly bar. The contacts on the far side are then not wired, and each one keeps only its own metal1 pad of 0.29 × 0.23 µm, which is 0.067 µm² against the 0.083 µm² minimum. The channel-side pad of each dummy finger had the same problem.

## Fix

The far-side contacts of each unit are joined by a metal1 bar across the unit, the same bar as on the channel side. On the dummies the lone pad is joined to the shorted source and drain stripes. The far-side bars add 0.76 fF to each input in the extraction, of which 0.02 fF is to the opposite output.
