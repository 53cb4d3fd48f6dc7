# Model's squarer edges

## Symptom

The model's squarer switched at ±10 mV of v(outp,outn) with no delay, a guess rather than a characterisation, so the model's clk ran 1 ns early against the transistors' and its duty cycle was 50.0 % by construction. A first characterisation as two thresholds and two fixed delays, fitted at 0.1 and 1.6 V peak DM, met those two amplitudes exactly but missed the transistors' rising edges by up to 260 ps between them. It also put the thresholds at +69 and −56 mV, so the model squarer would have stopped below 69 mV, where the transistors still switch at 39 mV.

## Cause

The squarer's delay is not a threshold crossing. Driven at 61 MHz through 2 kΩ and 0.3 pF per side, its mean edge delay at tt falls from 3.85 ns at 48 mV peak at its pins to 0.99 ns at 1.54 V, very nearly as 1/√slope, which is how a comparator that integrates its overdrive answers a ramp. A threshold gives 1/slope instead. The rising edge, through the pfet pull-ups, needs about three times the overdrive of the falling one.

## Fix

Each edge of the model's squarer now comes a fixed delay plus √(2 area/slope) after v(outp,outn) crosses the squarer's offset, where the area is the overdrive in V·s that the comparator needs and the slope is the model's own at the crossing. The offset moves the rising edge by offset/slope and the falling edge by −offset/slope, so it is the part of the delays that goes as 1/slope with opposite signs. The squarer_offset bench drives 0.1, 0.4 and 1.6 V peak DM and fits the five parameters by least squares; at tt the offset is −13.1 mV, the fixed delays 0.30 and 0.70 ns, the areas 0.144 and 0.040 V·ns, and the fit is within 22 ps of every edge. A change that would need more than a quarter period to overdrive is dropped, because the input turns back first. With the tt parameters the model squarer stops below about 45 mV peak, against 29 to 39 mV on the transistors.

The model places an edge in the step that sees its crossing, which can come up to half a step (128 ps) after the crossing itself, so a squarer delay under half a step is refused when the parameters are read.

## Mismatch

Over 20 mismatch seeds the old squarer's offset read −49 to +11 mV at tt, −36 to +19 mV at ss_cold and −47 to +12 mV at ss_hot, a sigma of 16 to 18 mV, and the rebuilt squarer's reads −29 to +60 mV over the three corners. At the operating amplitude that moves the duty cycle by up to about 2 points, and the squarer_offset row holds each seed to 90 mV. At the smallest specified input, 0.1 V peak, one sigma moves the duty by about 6 %, so the squarer_duty_small row, which is judged without mismatch, would fail on many seeds.
