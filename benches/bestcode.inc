* Best trim code: bisection on the gain at the target -3 dB frequency, then the
* nearer of two codes from a fine sweep. Leaves the trim sources at that code and
* the variables code and f3 (Hz) set.
* Loop state lives in set variables, because each analysis starts a new plot.
.control
set target = 10.431e6
let fine_low = 0.85*$target
let fine_high = 1.15*$target
set fine_low = "$&fine_low"
set fine_high = "$&fine_high"
op
let supply = v(vdd)
set vsup = "$&supply"

* bisection: f3 is at or below the target when the target lies 3 dB or more
* under the 100 kHz gain, which holds because the passband ripple is under 3 dB
set code = 0
set bit = 8
while $bit >= 1
  let trial = $code + $bit
  set trial = "$&trial"
  foreach pin 0 1 2 3
    let level = (floor($trial/2^$pin) - 2*floor($trial/2^($pin+1)))*$vsup
    alter vtrim$pin dc = $&level
  end
  ac lin 3 1e5 $target
  let out = v(voutp) - v(voutn)
  let gain = vdb(out)
  let drop = gain[0] - gain[2]
  if drop >= 3.0103
    set code = $trial
  end
  let half = floor($bit/2)
  set bit = "$&half"
end

* f3 of the highest code at or under the target and of the next, by linear
* interpolation on a 0.5% grid (python3 -m pytest tests/test_bestcode.py checks the grid)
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
    ac lin 1 1e5 1e5
    let out = v(voutp) - v(voutn)
    let level = vdb(out) - 3.0103
    set level = "$&level"
    ac lin 61 $fine_low $fine_high
    let out = v(voutp) - v(voutn)
    meas ac fine_f3 when vdb(out)=$level fall=1
    if $step = 0
      set f3_low = "$&fine_f3"
    else
      set f3_high = "$&fine_f3"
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
