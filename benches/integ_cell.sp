* integ cell: differential transconductance at 10 MHz into 100 Ohm loads held at the cell's own output level
.param vdd=1.8
.include ../ip/integ.sp
.include ../ip/loadbias.sp
.include ../ip/bias.sp
.include ../ip/casbias.sp
.include ../ip/clampbias.sp

vsupply vdd 0 {vdd}
vrefsrc vrefs 0 1.0
rref vrefs vref 1k
vtrim0 trim0 0 {vdd}
vtrim1 trim1 0 {vdd}
vtrim2 trim2 0 {vdd}
vtrim3 trim3 0 0
xbias vdd 0 vref trim0 trim1 trim2 trim3 tn0 tn1 tn2 tn4 tn8 vcp vng bias
xloads vdd 0 vref tn0 vcp trim0 trim1 trim2 trim3 lp0 lp1 lp2 lp4 lp8 loadbias
xcasbias vcn vref tn0 vdd 0 casbias
xcasswitch vdd 0 trim0 trim1 trim2 trim3 vcp vcn vcp1 vcp2 vcp4 vcp8 vcn1 vcn2 vcn4 vcn8 casswitch
xclampbias vnf vref tn0 vdd 0 clampbias

* inputs at the 1.0 V common mode, 1 V differential for AC
vinp inp 0 dc 1.0 ac 0.5
vinn inn 0 dc 1.0 ac -0.5

xcell outp outn inp inn vdd 0 vref tn0 tn1 tn2 tn4 tn8 lp0 lp1 lp2 lp4 lp8 vcp vcn vcp1 vcp2 vcp4 vcp8 vcn1 vcn2 vcn4 vcn8 vng lc tn0 vnf integ

* the load opens for the first operating point, so its sources can then be set
* to the level the cell's common-mode loop holds on its own
rloadp outp holdp 100
rloadn outn holdn 100
vholdp holdp 0 1.0
vholdn holdn 0 1.0

.control
set num_threads=1
alter rloadp = 1e12
alter rloadn = 1e12
op
let level_p = v(outp)
let level_n = v(outn)
alter vholdp dc = $&level_p
alter vholdn dc = $&level_n
alter rloadp = 100
alter rloadn = 100
let level_mv = 1e3*(level_p + level_n)/2
set level = "$&level_mv"
ac lin 1 10e6 10e6
let g = (i(vholdp) - i(vholdn))/2
let g_us = 1e6*mag(g)
let phase_mrad = 1e3*cph(g)
let level_mv = $level
print g_us phase_mrad level_mv
.endc
.end
