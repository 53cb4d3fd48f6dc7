# Notches where routes meet leaf pins

## Symptom

KLayout and Magic reported metal2 spacing errors at tia_core's left edge (three, at the bias stubs) and at the test mux's right edge (at inp and inn), and metal1 spacing at the squarer's vdd pin.

## Cause

tia_core's bias spines are metal2 from 0.9 to 1.4 µm inside its edge, so a via pad centred 0.7 µm in stopped 0.01 µm short of them. At the mux and the squarer a route narrower than the pin it entered left a notch at the pin's end.

## Fix

The vias onto tia_core's spines sit at the spines' middle, 1.15 µm in, and each route into a pin takes the pin's own width (0.5 µm at the mux, 0.4 µm at the squarer's vdd).
