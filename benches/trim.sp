* panflf trim: cutoff at the best trim code, and the room left at codes 0 and 15
.param vdd=1.8
.include ../ip/panflf.sp
.include rig.inc

vsupply vdd 0 {vdd}
vinp sp cm dc 0 ac 0.5
vinn sn cm dc 0 ac -0.5

.include bestcode.inc

.control
let fc_mhz = $f3/1.0431e6
print fc_mhz

* cutoff at the ends of the range, 0.2% apart on a 200-a-decade grid
foreach end 0 15
  foreach pin 0 1 2 3
    let level = (floor($end/2^$pin) - 2*floor($end/2^($pin+1)))*$vsup
    alter vtrim$pin dc = $&level
  end
  ac lin 1 1e5 1e5
  let out = v(voutp) - v(voutn)
  let level = vdb(out) - 3.0103
  set level = "$&level"
  ac dec 200 4e6 2.5e7
  let out = v(voutp) - v(voutn)
  meas ac end_f3 when vdb(out)=$level fall=1
  let fc_end = end_f3/1.0431e6
  echo "fc_code$end = $&fc_end"
  set fc_code$end = "$&fc_end"
end

* room beyond the row's 10 MHz at the top and bottom of the range
let room_up_pct = 100*($fc_code15/10 - 1)
let room_down_pct = 100*(1 - $fc_code0/10)
print room_up_pct room_down_pct
.endc
