* panflf overload: burst of twice full scale at cutoff, then no input; the output must decay within 1 us
.param vdd=1.8
.include ../ip/panflf.sp
.include rig.inc

* 800 mVpp differential at 10 MHz from 1 us to 3 us: a second source in
* antiphase starts at 3 us, 20 periods later, and cancels the first
vsupply vdd 0 {vdd}
vinp burstp cm dc 0 ac 0.5 sin(0 0.2 10e6 1u)
vinn burstn cm dc 0 ac -0.5 sin(0 -0.2 10e6 1u)
vstopp sp burstp dc 0 sin(0 -0.2 10e6 3u)
vstopn sn burstn dc 0 sin(0 0.2 10e6 3u)

.include bestcode.inc

.control
save voutp voutn xdut.n2p xdut.n2n
tran 0.5n 5u 0 1n
let out = v(voutp) - v(voutn)
let node2 = v(xdut.n2p) - v(xdut.n2n)
meas tran burst_mv pp out from=2u to=3u
meas tran node2_peak_mv max node2 from=2u to=3u
meas tran residual_pp pp out from=4u to=5u
let residual_mv = residual_pp*1e3/2
let burst_mv = burst_mv*1e3
let node2_peak_mv = node2_peak_mv*1e3
print burst_mv node2_peak_mv residual_mv
.endc
