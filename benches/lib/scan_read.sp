* Count readout of scan_out, as the tester samples it
* Include after the bench's own .control block, which runs tran over the whole
* shift-out and sets edge_start (first rising clk_ref edge with start high),
* window (16 or 1024), t_ref and expected.
.control
* Bit k is driven from rising clk_ref edge E + W + 22 - k and sampled half a
* reference period later. done must be low at bit 0 and high one period on.
* A failed meas keeps the value it had, so each one starts at -1 and is
* checked.
let failed = 0

let rail = -1
meas tran rail find v(rst_n) at=$&edge_start
if rail lt 0
  let failed = 1
end
let high = rail / 2

let count = 0
let k = 15
let t_bit = edge_start + (window + 7.5) * t_ref
while k ge 0
  let bit = -1
  meas tran bit find v(scan_out) at=$&t_bit
  if bit lt 0
    let failed = 1
  end
  let count = 2 * count + (bit gt high)
  let t_bit = t_bit + t_ref
  let k = k - 1
end

let done_low = -1
let done_high = -1
let t_done = t_bit - t_ref
meas tran done_low find v(done) at=$&t_done
let t_done = t_bit
meas tran done_high find v(done) at=$&t_done
if done_low lt 0
  let failed = 1
end
if done_low gt high
  let failed = 1
end
if done_high lt high
  let failed = 1
end

if failed
  echo "count readout failed: a measure failed or done is not where the scan timing puts it"
else
  let count_error = abs(count - expected)
  echo "count = $&count"
  echo "count_error = $&count_error"
end
.endc
