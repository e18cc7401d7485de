* Best trim code: bisection on the -3 dB frequency, then the nearer of two codes.
* Leaves the trim sources at that code and the variables code and f3 (Hz) set.
* Loop state lives in set variables, because each analysis starts a new plot.
.control
set target = 10.431e6
op
let supply = v(vdd)
set vsup = "$&supply"

set code = 0
set bit = 8
while $bit >= 1
  let trial = $code + $bit
  set trial = "$&trial"
  foreach pin 0 1 2 3
    let level = (floor($trial/2^$pin) - 2*floor($trial/2^($pin+1)))*$vsup
    alter vtrim$pin dc = $&level
  end
  ac dec 40 1e5 4e7
  let out = v(voutp) - v(voutn)
  meas ac trial_g0 find vdb(out) at=1e5
  let level = trial_g0 - 3.0103
  meas ac trial_f3 when vdb(out)=$&level fall=1
  if trial_f3 <= $target
    set code = $trial
  end
  let half = floor($bit/2)
  set bit = "$&half"
end

* the search keeps the highest code under the target; the next may be nearer
set low = $code
set f3_low = 0
set f3_high = 0
foreach step 0 1
  let trial = $low + $step
  set trial = "$&trial"
  if $trial <= 15
    foreach pin 0 1 2 3
      let level = (floor($trial/2^$pin) - 2*floor($trial/2^($pin+1)))*$vsup
      alter vtrim$pin dc = $&level
    end
    ac dec 40 1e5 4e7
    let out = v(voutp) - v(voutn)
    meas ac trial_g0 find vdb(out) at=1e5
    let level = trial_g0 - 3.0103
    meas ac trial_f3 when vdb(out)=$&level fall=1
    if $step = 0
      set f3_low = "$&trial_f3"
    else
      set f3_high = "$&trial_f3"
    end
  end
end
set f3 = $f3_low
if $f3_high > 0
  if abs($f3_high - $target) < abs($f3_low - $target)
    let next = $low + 1
    set code = "$&next"
    set f3 = $f3_high
  end
end

foreach pin 0 1 2 3
  let level = (floor($code/2^$pin) - 2*floor($code/2^($pin+1)))*$vsup
  alter vtrim$pin dc = $&level
end
echo "code = $code"
.endc
