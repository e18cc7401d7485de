* panflf testmode: oscillator start, node-4 swing and the count's predicted cutoff at the best code
.param vdd=1.8
.include ../ip/panflf.sp
.include rig.inc

vsupply vdd 0 {vdd}
vinp sp cm dc 0 ac 0.5
vinn sn cm dc 0 ac -0.5

* test entry; the counter waits 5.12 us after it and then counts for 20.48 us
.param testmode=1 tentry=0.5u
.csparam tentry={tentry}

.include bestcode.inc

.control
save v(voutp) v(voutn) v(xdut.n4p) v(xdut.n4n) v(osc)
let stop_time = tentry + 25.7e-6
let settled_time = tentry + 20.7e-6
set stop = "$&stop_time"
set settled = "$&settled_time"
tran 1n $stop 0 2n
let window_start = tentry + 5.12e-6
let window_end = tentry + 25.6e-6
let v4d = v(xdut.n4p) - v(xdut.n4n)

* settled swing over the last 5 us, and the first time it reaches 90%
meas tran v4_high max v4d from=$settled to=$stop
meas tran v4_low min v4d from=$settled to=$stop
let v4_peak_mv = 1e3*(v4_high - v4_low)/2
let reached = abs(v4d) ge 0.9e-3*v4_peak_mv
let entered = time gt tentry
let start_us = 1e6*(vecmin(time + 1*(1 - reached*entered)) - tentry)

* both edges of osc inside the window
let points = length(time)
let high = v(osc) gt vecmax(v(osc))/2
let toggled = abs(high[1,points-1] - high[0,points-2])
let edge_time = time[1,points-1]
let counted = toggled*(edge_time ge window_start)*(edge_time lt window_end)
let count = mean(counted)*length(counted)
let first_edge = vecmin(edge_time + 1*(1 - counted))
let last_edge = vecmax(edge_time*counted)
let fosc_mhz = 1e-6*(count - 1)/(2*(last_edge - first_edge))
let fc_pred_mhz = 2.357*fosc_mhz
let fc_meas_mhz = $f3/1.0431e6
let count_error_pct = abs(100*(fc_pred_mhz/fc_meas_mhz - 1))

echo "count is taken from the slicer edge times in the counter window, until the counter is built"
print start_us v4_peak_mv fosc_mhz count fc_pred_mhz fc_meas_mhz count_error_pct
.endc
