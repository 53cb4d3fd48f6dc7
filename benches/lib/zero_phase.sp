* Worst loop gain at a zero-phase crossing of the complex vector loop
* Include after the bench's own .control block. Where the phase never crosses
* zero, the gain where it comes closest is taken instead.
.control
let zp_count = 0
let zp_count = length(loop)
if zp_count < 3
  echo "Error: zero_phase needs the complex vector loop over at least 3 points"
  quit 1
end

let zp_phase = 180/pi*ph(loop)
let zp_db = db(loop)
let zp_found = 0
let zp_worst = -1e30
let zp_closest = 1e30
let zp_closest_db = 0

* A wrap through 180 deg also changes sign, so only small steps count as crossings
let zp_index = 1
while zp_index < zp_count
  let zp_a = zp_phase[zp_index - 1]
  let zp_b = zp_phase[zp_index]
  if ((zp_a > 0 and zp_b <= 0) or (zp_a < 0 and zp_b >= 0)) and abs(zp_a - zp_b) < 180
    let zp_share = zp_a/(zp_a - zp_b)
    let zp_gain = zp_db[zp_index - 1] + zp_share*(zp_db[zp_index] - zp_db[zp_index - 1])
    let zp_found = zp_found + 1
    if zp_gain > zp_worst
      let zp_worst = zp_gain
    end
  end
  if abs(zp_b) < zp_closest
    let zp_closest = abs(zp_b)
    let zp_closest_db = zp_db[zp_index]
  end
  let zp_index = zp_index + 1
end

if zp_found > 0
  let gain_db = zp_worst
else
  let gain_db = zp_closest_db
end
let zero_crossings = zp_found
print gain_db zero_crossings
.endc
