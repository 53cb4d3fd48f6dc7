* Peak-to-peak spread of the periods of the vector square between rising crossings
* Include inside .control after tran, with square, spread_level, spread_from and
* spread_cycles set; the spread in ps is printed under the name in the variable figure.
let ps_count = 0
let ps_count = length(square)
if ps_count < 10
  echo "Error: period spread needs the vector square from a transient run"
  quit 1
end

* The rising crossing inside every step, each step taken as a straight line,
* in full precision
let ps_last = ps_count - 1
let ps_t0 = time[0,ps_last-1]
let ps_t1 = time[1,ps_last]
let ps_x0 = square[0,ps_last-1]
let ps_x1 = square[1,ps_last]
let ps_rising = (ps_x0 lt spread_level) and (ps_x1 ge spread_level)
let ps_cross = ps_t0 + (spread_level - ps_x0)*(ps_t1 - ps_t0)/(ps_x1 - ps_x0 + 1 - ps_rising)

* meas counts the edges, but its result passes through text with six digits,
* which is 1 ps at 1 us. The one rising step within 1 ns of it gives the edge.
let ps_edges = vector(spread_cycles + 1)
let ps_index = 0
while ps_index <= spread_cycles
  let ps_rise = ps_index + 1
  unlet ps_edge
  meas tran ps_edge when square=$&spread_level rise=$&ps_rise td=$&spread_from
  let ps_found = 0
  let ps_found = ps_edge*0 + 1
  if ps_found < 1
    echo "Error: fewer than $&ps_rise rising edges after $&spread_from s"
    quit 1
  end
  let ps_near = ps_rising and (abs(ps_cross - ps_edge) lt 1n)
  let ps_hits = mean(ps_near)*length(ps_near)
  if abs(ps_hits - 1) > 0.5
    echo "Error: $&ps_hits rising steps within 1 ns of edge $&ps_rise"
    quit 1
  end
  let ps_edges[ps_index] = mean(ps_near*ps_cross)*length(ps_near)
  let ps_index = ps_index + 1
end

let ps_periods = ps_edges[1,spread_cycles] - ps_edges[0,spread_cycles - 1]
let ps_spread = 1e12*(vecmax(ps_periods) - vecmin(ps_periods))
let ps_mean = 1e12*mean(ps_periods)
echo "$figure = $&ps_spread"
