* panflf psrr: supply to differential output at 1 MHz, at the best trim code
.param vdd=1.8
.include ../ip/panflf.sp
.include rig.inc

vsupply vdd 0 dc {vdd} ac 0
vinp sp cm dc 0 ac 0.5
vinn sn cm dc 0 ac -0.5

.include bestcode.inc

.control
alter vinp acmag = 0
alter vinn acmag = 0
alter vsupply acmag = 1
ac lin 1 1e6 1e6
let out = v(voutp) - v(voutn)
let psrr_db = -vdb(out)
print psrr_db
.endc
