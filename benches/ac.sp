* panflf ac: response at the corner's best trim code
.param vdd=1.8
.include ../ip/panflf.sp
.include rig.inc

vsupply vdd 0 {vdd}
vinp sp cm dc 0 ac 0.5
vinn sn cm dc 0 ac -0.5

.include bestcode.inc

.control
ac dec 100 1e4 3e8
let out = v(voutp) - v(voutn)
let fc = $f3/1.0431
let stop_start = 1.7*fc
let stop_end = 20*fc
meas ac g1m find vdb(out) at=1e6
meas ac pass_max max vdb(out) from=1e4 to=$&fc
meas ac pass_min min vdb(out) from=1e4 to=$&fc
meas ac stop_max max vdb(out) from=$&stop_start to=$&stop_end
let ripple_db = pass_max - pass_min
let stopband_db = g1m - stop_max
let fc_mhz = fc/1e6
print ripple_db stopband_db fc_mhz
wrdata response.txt vdb(out)
.endc
