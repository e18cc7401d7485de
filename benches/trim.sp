* panflf trim: cutoff at each of the 16 trim codes, and the best of them
.param vdd=1.8
.include ../ip/panflf.sp
.include rig.inc

vsupply vdd 0 {vdd}
vinp sp cm dc 0 ac 0.5
vinn sn cm dc 0 ac -0.5

.control
set target = 10e6
op
let supply = v(vdd)
set vsup = "$&supply"
set best = 0
set best_error = 1e9
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach pin 0 1 2 3
    let level = (floor($code/2^$pin) - 2*floor($code/2^($pin+1)))*$vsup
    alter vtrim$pin dc = $&level
  end
  ac dec 40 1e5 4e7
  let out = v(voutp) - v(voutn)
  meas ac code_g0 find vdb(out) at=1e5
  let level = code_g0 - 3.0103
  meas ac code_f3 when vdb(out)=$&level fall=1
  let fc = code_f3/1.0431
  let miss = abs(fc - $target)
  echo "fc_code$code = $&fc"
  if miss < $best_error
    set best = $code
    set best_error = "$&miss"
    set best_fc = "$&fc"
  end
end
let fc_mhz = $best_fc/1e6
echo "code = $best"
print fc_mhz
.endc
