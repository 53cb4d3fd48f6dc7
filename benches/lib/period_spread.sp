* Peak-to-peak spread of the periods of the vector square between rising crossings
* Include inside .control after tran, with square, spread_level, spread_from and
* spread_cycles set; the spread in ps is printed under the name in the variable figure.
let ps_count = 0
let ps_count = length(square)
if ps_count < 10
  echo "Error: period spread needs the vector square from a transient run"
  quit 1
end

* Each crossing is interpolated by meas, which keeps full precision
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
  let ps_edges[ps_index] = ps_edge
  let ps_index = ps_index + 1
end

let ps_periods = ps_edges[1,spread_cycles] - ps_edges[0,spread_cycles - 1]
let ps_spread = 1e12*(vecmax(ps_periods) - vecmin(ps_periods))
let ps_mean = 1e12*mean(ps_periods)
echo "$figure = $&ps_spread"
