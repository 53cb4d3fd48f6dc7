# Substrate taps too close to the gate contacts

## Symptom

The first drawing of tia_core also had 40 Magic DRC errors of poly contact spacing to p+ diffusion (licon.9 with psdm.5a) along the substrate tap rails above and below the input pair. Moving the lower rail down by 25 nm only moved the errors to the contacts of the top tail row (75 errors).

## Cause

A poly contact must be 0.235 µm from p+ implant, which the tap rails carry. The rails had been spaced from the poly heads only, and sat 0.225 µm from the contacts of the pair's outer fingers and of the top tail row.

## Fix

The tap rail under the loads moved up to y = 31.05 µm, which leaves 0.275 µm to the pair's contacts. The rail between the pair and the tail sits midway at y = 18.875 µm, 0.25 µm from the contacts on either side. The block did not grow.
