* Phase margin of the complex return ratio loop at its first unity crossing
* Include inside .control after the ac run; prints the margin under the name in
* the variable figure and leaves the crossing in margin_unity_hz.
unlet margin_unity_hz margin_unity_phase
let margin_mag = mag(loop)
let margin_phase = 180/pi*cph(loop)
meas ac margin_unity_hz when margin_mag=1 fall=1
meas ac margin_unity_phase find margin_phase when margin_mag=1 fall=1
let margin_found = 0
let margin_found = margin_unity_hz*0 + margin_unity_phase*0 + 1
if margin_found < 1
  echo "Error: the loop never crosses unity gain"
  quit 1
end
let margin_deg = 180 + margin_unity_phase
echo "$figure = $&margin_deg"
