* Duty cycle of the vector square over duty_cycles whole periods from duty_from
* Include inside .control after tran, with square, duty_level, duty_from and
* duty_cycles set; the result is printed under the name in the variable figure.
* The window's edges are left in dc_start and dc_stop.
let dc_count = 0
let dc_count = length(square)
if dc_count < 10
  echo "Error: duty needs the vector square from a transient run"
  quit 1
end

* Window of whole periods between two rising crossings
let dc_edges = duty_cycles + 1
unlet dc_start dc_stop
meas tran dc_start when square=$&duty_level rise=1 td=$&duty_from
meas tran dc_stop when square=$&duty_level rise=$&dc_edges td=$&duty_from
let dc_found = 0
let dc_found = dc_start*0 + dc_stop*0 + 1
if dc_found < 1
  echo "Error: fewer than $&dc_edges rising edges after $&duty_from s"
  quit 1
end

* Time above the level, each step taken as a straight line
let dc_last = dc_count - 1
let dc_t0 = time[0,dc_last-1]
let dc_t1 = time[1,dc_last]
let dc_x0 = square[0,dc_last-1]
let dc_x1 = square[1,dc_last]
let dc_high = (dc_x0 + dc_x1 + abs(dc_x0 - dc_x1))/2
let dc_low = (dc_x0 + dc_x1 - abs(dc_x0 - dc_x1))/2
let dc_flat = (dc_high - dc_low) lt 1e-9
let dc_share = (dc_high - duty_level)/(dc_high - dc_low + dc_flat)
let dc_share = (1 - dc_flat)*(dc_share*(dc_share gt 0)*(dc_share lt 1) + (dc_share ge 1)) + dc_flat*(dc_high gt duty_level)
let dc_inside = (dc_t0 ge dc_start) and (dc_t1 le dc_stop)
let dc_step = (dc_t1 - dc_t0)*dc_inside
let dc_span = mean(dc_step)*length(dc_step)
if dc_span <= 0
  echo "Error: empty duty window"
  quit 1
end
let duty_pct = 100*mean(dc_share*dc_step)*length(dc_step)/dc_span
echo "$figure = $&duty_pct"
