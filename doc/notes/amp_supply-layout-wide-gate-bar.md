# Wide gate bar next to the decap fingers

## Symptom

In the same first drawing, KLayout reported 27 m1.3ab errors and Magic 28 met1.3a and met1.3b errors at the top ends of the decap's source and drain strips (y = 68.6 µm).

## Cause

The metal1 bar that joins the gate contacts above the fingers ran from the contacts up to the vdd_amp bus, 3.7 µm tall. Metal1 wider than 3 µm in both directions must keep 0.28 µm from other metal1, and the strips ended 0.16 µm below the bar, which is enough only for narrow metal.

## Fix

The top bar now ends 2.84 µm above the gate contacts and the bottom bar is 1.84 µm tall, so neither counts as wide metal. The via1 row to the vdd_amp bus sits in the overlap of the bar and the bus. Both decks pass.
