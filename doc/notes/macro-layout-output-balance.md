# outp to inp coupling larger than outn to inn

## Symptom

The first macro extraction read 0.266 fF from outp to inp and 0.150 fF from outn to inn, 0.116 fF apart, against a budget of 0.1 fF between the pairs.

## Cause

Rerunning the extraction with pieces of the routing left out showed the excess on the output runs beside feedback. The lower output run, outp, passed 4 µm above feedback's upper side, where its inp pin and lead MIM sit.

## Fix

The runs were swapped, so outn takes the lower run and outp the upper one, and the output bus beside the limiter changed sides to match. outn next to inp only adds to the lead capacitance that feedback already has from outn to inp. The macro now reads 0.190 fF and 0.150 fF.
