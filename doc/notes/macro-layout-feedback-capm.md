# Metal3 near feedback's lead MIMs

## Symptom

Magic's DRC of the first devglass_amp reported capm.11 (MIM cap spacing to unrelated metal3 under 1.34 µm) at feedback's left side, where the input risers came up to its inp and inn pins.

## Cause

feedback's input pins are the metal3 bottom plates of its lead MIMs, turned a quarter in the macro. The risers and their stubs to the pins were metal3, and every metal3 shape that is not the plate itself must stay 1.34 µm from the cap, even on the same net.

## Fix

The inputs reach feedback on metal2 and land through a via whose metal3 pad lies inside the pin. DRC passes in both decks.
