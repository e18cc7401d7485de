* panflf thd: 400 mVpp differential at 2 MHz, at the best trim code
.param vdd=1.8
.include ../ip/panflf.sp
.include rig.inc

vsupply vdd 0 {vdd}
vinp sp cm dc 0 ac 0.5 sin(0 0.1 2e6)
vinn sn cm dc 0 ac -0.5 sin(0 -0.1 2e6)

.include bestcode.inc

.control
save voutp voutn
tran 0.5n 4u 0 1n
let out = v(voutp) - v(voutn)
wrdata thd.txt out
.endc
