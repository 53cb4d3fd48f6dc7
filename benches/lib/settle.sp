* Settling time of the vectors settle_a and settle_b to 1 % of their final values
* Include after the bench's own .control block, which runs tran and defines both.
.control
let st_count = 0
let st_count = length(settle_a)
let st_other = 0
let st_other = length(settle_b)
if (st_count < 10) or (st_other ne st_count)
  echo "Error: settle needs settle_a and settle_b from one transient run"
  quit 1
end

let st_index = vector(st_count)
let st_final_a = settle_a[st_count - 1]
let st_final_b = settle_b[st_count - 1]
let st_out_a = abs(settle_a - st_final_a) gt 0.01*abs(st_final_a)
let st_out_b = abs(settle_b - st_final_b) gt 0.01*abs(st_final_b)
let st_last = vecmax(st_index*st_out_a)
let st_last_b = vecmax(st_index*st_out_b)
if st_last_b > st_last
  let st_last = st_last_b
end

* The final value means nothing if the run ends while still settling
let st_stop = time[st_count - 1]
let settle_us = 1e6*time[st_last + 1]
if time[st_last + 1] > 0.8*st_stop
  echo "Error: still settling near the end of the run"
  quit 1
end
print settle_us
.endc
