* Pad and bond capacitance at the four amplifier ports
.subckt pads outp outn inp inn vss
Coutp outp vss 0.3p
Coutn outn vss 0.3p
Cinp inp vss 0.3p
Cinn inn vss 0.3p
.ends pads
