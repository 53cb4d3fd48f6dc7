# Unused gate pads under the metal1 minimum area

## Symptom

After LVS matched, both DRC decks failed test_mux on metal1 area (m1.6 in KLayout, met1.6 in Magic): ten pads, four in each branch and two in the inverter.

## Cause

Each gate of the kit's one- and two-finger devices gets a contact pad of 0.29 by 0.23 µm (0.067 µm²), below the 0.083 µm² minimum. Pads that are wired grow with their wire, but those on the unused end of a gate stay at their drawn size.

## Fix

The two lower pads of each pfet are joined by a bar like the upper ones, and the single unused pads of the nfets are lengthened to about 0.4 µm. Both decks are clean.
