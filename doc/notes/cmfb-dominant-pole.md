# CMFB phase margin near 50 degrees with the real bias

## Symptom

With ideal bias currents the CMFB loop had 164 degrees of margin, crossing at 4 MHz. With the filtered bias cell in place the margin fell to 48 to 54 degrees at tt and ff_cold, crossing near 180 MHz.

## Cause

With ideal references the vbp line had no capacitance, and the loads' Cgd fed the output common mode back into it, which rolled the CM loop gain off above 1 MHz. With 40 pF on vbp that path is gone, and the CM loop gain stays flat up to the two poles at the outputs and at vcmfb, both above 100 MHz.

## Fix

vcmfb is itself a mirror gate line referenced to vdd, so it gets 5.4 pF of cap_mim_m3_1 to vdd. This sets a dominant pole at the diode's gm over that capacitance and keeps the share's gate on vdd at high frequency. The margin is now 98 to 125 degrees over the corners.
