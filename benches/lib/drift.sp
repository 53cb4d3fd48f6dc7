* Envelope drift of the motional current over a transient run

* Include this after the bench's own .control block, which must run tran and
* define the vector motional (the Lx current, e.g. i(v.xdisk.vsense)).
.control
let drift_period = 1/61e6
let drift_skip = 2
let drift_cycles = 4

* Signal and run length
let drift_signal = 0
let drift_signal = motional
if length(drift_signal) < 2
  echo "Error: drift needs the vector motional from a transient run"
  quit 1
end
let drift_stop = 0
let drift_stop = vecmax(time)
let drift_need = (drift_skip + 2*drift_cycles)*drift_period
if drift_stop < drift_need
  echo "Error: run too short for the drift windows, $&drift_need s needed"
  quit 1
end

* Windows of whole cycles after the step-off transient and at the end
let drift_from = vector(2)
let drift_from[0] = drift_skip*drift_period
let drift_from[1] = drift_stop - drift_cycles*drift_period
let drift_power = 0*vector(2)

* Samples as intervals
let drift_last = length(time) - 1
let drift_t0 = time[0,drift_last-1]
let drift_t1 = time[1,drift_last]
let drift_x0 = drift_signal[0,drift_last-1]
let drift_x1 = drift_signal[1,drift_last]
define drift_max(p, q) (p + q + abs(p - q))/2
define drift_min(p, q) (p + q - abs(p - q))/2
let drift_dt = drift_max(drift_t1 - drift_t0, 1e-30)
let drift_slope = (drift_x1 - drift_x0)/drift_dt

* AC power in each window. We integrate the linear interpolant in full
* precision rather than calling meas, whose from and to pass through text
* with six digits and move the end window by up to a picosecond.
let drift_index = 0
while drift_index < 2
  let drift_open = drift_from[drift_index]
  let drift_close = drift_open + drift_cycles*drift_period
  let drift_left = drift_max(drift_t0, drift_open)
  let drift_right = drift_min(drift_t1, drift_close)
  let drift_overlap = drift_max(drift_right - drift_left, 0)
  let drift_x_left = drift_x0 + drift_slope*(drift_left - drift_t0)
  let drift_x_right = drift_x0 + drift_slope*(drift_right - drift_t0)
  let drift_width = mean(drift_overlap)*length(drift_overlap)
  let drift_sum = mean(drift_overlap*(drift_x_left + drift_x_right)/2)*length(drift_overlap)
  let drift_square = mean(drift_overlap*(drift_x_left^2 + drift_x_left*drift_x_right + drift_x_right^2)/3)*length(drift_overlap)
  let drift_mean = drift_sum/drift_width
  let drift_power[drift_index] = drift_square/drift_width - drift_mean^2
  let drift_index = drift_index + 1
end
if not (drift_power[0] > 0 and drift_power[1] > 0)
  echo "Error: no amplitude in a drift window"
  quit 1
end

* Each window reads the envelope at its centre, so we carry the ratio along
* the exponential out to t = 0 and to the end of the run.
let drift_span = drift_from[1] - drift_from[0]
let drift_ratio = sqrt(drift_power[1]/drift_power[0])
let drift_pct = 100*(drift_ratio^(drift_stop/drift_span) - 1)
print drift_pct
.endc
