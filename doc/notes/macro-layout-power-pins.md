# Supply pins missing from the macro's LEF

## Symptom

The first `lef write` of devglass listed every signal pin but no vdd or vss, and Magic printed "Use port <name> ... to specify a unique port" while the script made them.

## Cause

The pin boxes covered the whole supply straps, and the labels of inner nets (xamp_vdd_amp and xamp_vbn) lie on lanes under the straps, inside those boxes. `port make` and `port use` then had more than one label to act on.

## Fix

Each supply label sits on a 2 µm box at the left end of its strap, and its use is set by name (`port vdd use power`). The LEF marks the whole connected strap as the pin, with USE POWER and USE GROUND.
