* panflf noise: differential output noise from 10 kHz to 10 MHz at the best trim code
.param vdd=1.8
.include ../ip/panflf.sp
.include rig.inc

vsupply vdd 0 {vdd}
vinp sp cm dc 0 ac 0.5
vinn sn cm dc 0 ac -0.5

.include bestcode.inc

.control
noise v(voutp,voutn) vinp dec 20 1e4 1e7
let vn_uvrms = onoise_total*1e6
print vn_uvrms
.endc
