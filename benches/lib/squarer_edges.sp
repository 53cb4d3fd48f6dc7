* Mean delay from each zero crossing of edge_input to its edge of edge_clock
* through edge_level, over edge_cycles periods from edge_from
* Include inside .control after tran. edge_from must lie near a negative peak
* of edge_input, and each edge must fall within a quarter period before its
* crossing and three quarters after it; an edge ahead reads as negative.
* The results are left in edge_rise, edge_fall (s) and edge_amplitude (V).
let edge_count = 0
let edge_count = length(edge_input)
if edge_count < 10
  echo "Error: squarer edges need the vectors edge_input and edge_clock from a transient run"
  quit 1
end

* Peak of the input over the window
let edge_last = edge_cycles + 1
unlet edge_end
meas tran edge_end when edge_input=0 rise=$&edge_last td=$&edge_from
let edge_found = 0
let edge_found = edge_end*0 + 1
if edge_found < 1
  echo "Error: fewer than $&edge_last rising zero crossings after $&edge_from s"
  quit 1
end
meas tran edge_first when edge_input=0 rise=1 td=$&edge_from
let edge_quarter = (edge_end - edge_first)/(4*edge_cycles)
meas tran edge_high max edge_input from=$&edge_from to=$&edge_end
meas tran edge_low min edge_input from=$&edge_from to=$&edge_end
let edge_amplitude = (edge_high - edge_low)/2

* Each crossing against the first clock edge after a quarter period before
* it, because at a small input the offset can bring one edge ahead of its
* crossing
let edge_rise = 0
let edge_fall = 0
let edge_k = 1
while edge_k <= edge_cycles
  unlet edge_up edge_down edge_up_delay edge_down_delay
  meas tran edge_up when edge_input=0 rise=$&edge_k td=$&edge_from
  meas tran edge_down when edge_input=0 fall=$&edge_k td=$&edge_from
  let edge_up_early = edge_up - edge_quarter
  let edge_down_early = edge_down - edge_quarter
  meas tran edge_up_delay trig edge_input val=0 rise=$&edge_k td=$&edge_from targ edge_clock val=$&edge_level rise=1 td=$&edge_up_early
  meas tran edge_down_delay trig edge_input val=0 fall=$&edge_k td=$&edge_from targ edge_clock val=$&edge_level fall=1 td=$&edge_down_early
  let edge_found = 0
  let edge_found = edge_up_delay*0 + edge_down_delay*0 + 1
  if edge_found < 1
    echo "Error: no clock edge after zero crossing $&edge_k"
    quit 1
  end
  let edge_rise = edge_rise + edge_up_delay/edge_cycles
  let edge_fall = edge_fall + edge_down_delay/edge_cycles
  let edge_k = edge_k + 1
end
