# CMFB error pair out of saturation at ss_cold

## Symptom

The CMFB loop gain fell to 2 at ss_cold, where it was near 4 at tt.

## Cause

The CMFB diode and the share devices were pfet_01v8. Their Vsg is about 1.3 V at ss_cold, so vcmfb sat at 0.32 V on a 1.62 V supply. That is below the source of the lvt error pair, which sits about 0.4 V above vss, so the pair's output device was in triode.

## Fix

The CMFB diode, its dummy and the share devices are pfet_01v8_lvt. vcmfb now sits about 0.75 V above vss at ss_cold. The reference resistor was cut from 25 kΩ to 18 kΩ in the same step, which brings the output common mode down to about 0.98 V at ss_cold.

While fixing this we also found the error pair compared against the replica's gate instead of the top of the reference resistor, which left the reference 0.2 V low. The reference input is now the resistor's top node.
