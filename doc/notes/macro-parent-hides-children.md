# A listed parent without layout makes its children schematics

## Symptom

A noise run with devglass listed by its schematic only, and devglass_amp with its layout, read the same names in the noise output as the leaves' schematics (onoise_r.xdut.xamp.xfeedback...), and signoff's last line said "Schematic of devglass".

## Cause

Listing a parent hides its children's layouts. Without a layout of its own, every block under devglass was simulated from its schematic, devglass_amp included.

## Fix

devglass is listed with its layout, so the whole-circuit benches simulate one extraction of the macro. Block benches that instantiate a leaf alone (the squarer benches, the core configuration's rows) still take that leaf's own extraction, which each run's cells.spice names ("squarer, extracted by Magic").
