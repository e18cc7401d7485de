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
meas ac coarse_max max vdb(out) from=1e4 to=$&fc
meas ac coarse_min min vdb(out) from=1e4 to=$&fc
meas ac stop_max max vdb(out) from=$&stop_start to=$&stop_end
wrdata response.txt vdb(out)
set fc = "$&fc"
set g1m = "$&g1m"
set coarse_max = "$&coarse_max"
set coarse_min = "$&coarse_min"
set stop_max = "$&stop_max"

* The band edge on a 0.1% grid, whose 101st point is the cutoff itself. The
* gain falls fastest there, and a 100-a-decade grid stops up to 2.3% short of it.
let edge_low = 0.9*$fc
let edge_high = 1.05*$fc
set edge_low = "$&edge_low"
set edge_high = "$&edge_high"
ac lin 151 $edge_low $edge_high
let out = v(voutp) - v(voutn)
meas ac edge_max max vdb(out) from=$edge_low to=$fc
meas ac edge_min min vdb(out) from=$edge_low to=$fc
meas ac g_fc find vdb(out) at=$fc

let pass_max = max($coarse_max, edge_max)
let pass_min = min($coarse_min, min(edge_min, g_fc))
let ripple_db = pass_max - pass_min
let stopband_db = $g1m - $stop_max
let fc_mhz = $fc/1e6
let edge_db = g_fc - $g1m
print ripple_db stopband_db fc_mhz edge_db
.endc
