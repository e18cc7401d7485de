* panflf function: the whole filter from power-up, with 1 MHz and 30 MHz tones at code 7
.param vdd=1.8
.include ../ip/panflf.sp
.include rig.inc

* supply ramp over 1 us, then two stacked tones of 100 mV peak differential each
vsupply vdd 0 pwl(0 0 1u {vdd})
vinp tonep cm dc 0 sin(0 0.05 1e6 2u)
vinp30 sp tonep dc 0 sin(0 0.05 30e6 2u)
vinn tonen cm dc 0 sin(0 -0.05 1e6 2u)
vinn30 sn tonen dc 0 sin(0 -0.05 30e6 2u)

.control
save vinp vinn voutp voutn
tran 0.25n 6u 0 0.5n
let in = v(vinp) - v(vinn)
let out = v(voutp) - v(voutn)
wrdata function.txt in out
.endc
