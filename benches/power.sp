* panflf power: supply power at trim code 7, from a transient after power-up
.param vdd=1.8
.include ../ip/panflf.sp
.include rig.inc

vsupply vdd 0 pwl(0 0 1u {vdd})
vinp sp cm dc 0
vinn sn cm dc 0

.control
save vdd vsupply#branch
tran 5n 8u
meas tran supply_current avg i(vsupply) from=6u to=8u
meas tran supply_volts avg v(vdd) from=6u to=8u
let total_mw = -supply_current*supply_volts*1e3
print total_mw
.endc
