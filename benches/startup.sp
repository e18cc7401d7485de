* panflf startup: 1 us supply ramp, then the bias, every common-mode level and the 1 MHz gain settle
.param vdd=1.8
.include ../ip/panflf.sp
.include rig.inc

* 1 MHz tone of 100 mV peak differential from the start of the ramp
vsupply vdd 0 pwl(0 0 1u {vdd})
vinp sp cm dc 0 sin(0 0.05 1e6)
vinn sn cm dc 0 sin(0 -0.05 1e6)

.control
save vinp vinn xdut.tn0 xdut.vcp xdut.lp0 vref xdut.n1p xdut.n1n xdut.n2p xdut.n2n xdut.n3p xdut.n3n xdut.n4p xdut.n4n xdut.n5p xdut.n5n voutp voutn
tran 5n 8u
let bias = v(xdut.tn0)
let cascode = v(xdut.vcp)
let load = v(xdut.lp0)
let reference = v(vref)
let cm1 = (v(xdut.n1p) + v(xdut.n1n))/2
let cm2 = (v(xdut.n2p) + v(xdut.n2n))/2
let cm3 = (v(xdut.n3p) + v(xdut.n3n))/2
let cm4 = (v(xdut.n4p) + v(xdut.n4n))/2
let cm5 = (v(xdut.n5p) + v(xdut.n5n))/2
let cmout = (v(voutp) + v(voutn))/2
let in = v(vinp) - v(vinn)
let out = v(voutp) - v(voutn)
wrdata startup.txt bias cascode load reference cm1 cm2 cm3 cm4 cm5 cmout in out
.endc
