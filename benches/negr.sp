* panflf negr: negative conductance against the OTA output conductance, nodes 1 and 2
.param vdd=1.8
.include ../ip/integ.sp
.include ../ip/atten.sp
.include ../ip/loadbias.sp
.include ../ip/bias.sp

vsupply vdd 0 {vdd}
vrefsrc vrefs 0 1.0
rref vrefs vref 1k
vcmsrc cm 0 1.0
vtrim0 trim0 0 {vdd}
vtrim1 trim1 0 {vdd}
vtrim2 trim2 0 {vdd}
vtrim3 trim3 0 0

xbias vdd 0 vref trim0 trim1 trim2 trim3 tn0 tn1 tn2 tn4 tn8 vcp vng bias
xloads vdd 0 tn0 vcp trim0 trim1 trim2 trim3 lp0 lp1 lp2 lp4 lp8 loadbias

* node 2: the integrator cell with its input held, and a differential test current
xnode2 a2 b2 cm cm vdd 0 vref tn0 tn1 tn2 tn4 tn8 lp0 lp1 lp2 lp4 lp8 vcp vng lc2 integ notas=1
itest2 a2 b2 dc 0 ac 1u

* node 1: six OTA outputs, six negr units and the attenuator, inputs held
xnode1 a1 b1 cm cm vdd 0 vref tn0 tn1 tn2 tn4 tn8 lp0 lp1 lp2 lp4 lp8 vcp vng lc1 integ notas=6
xfb1 a1 b1 cm cm vdd 0 tn0 tn1 tn2 tn4 tn8 lp0 lp1 lp2 lp4 lp8 lc1 vcp ota scale=0.98
xfb2 a1 b1 cm cm vdd 0 tn0 tn1 tn2 tn4 tn8 lp0 lp1 lp2 lp4 lp8 lc1 vcp ota
xfb3 a1 b1 cm cm vdd 0 tn0 tn1 tn2 tn4 tn8 lp0 lp1 lp2 lp4 lp8 lc1 vcp ota
xfb4 a1 b1 cm cm vdd 0 tn0 tn1 tn2 tn4 tn8 lp0 lp1 lp2 lp4 lp8 lc1 vcp ota
xfb5 a1 b1 cm cm vdd 0 tn0 tn1 tn2 tn4 tn8 lp0 lp1 lp2 lp4 lp8 lc1 vcp ota
xneg1b a1 b1 vng 0 negr
xneg1c a1 b1 vng 0 negr
xneg1d a1 b1 vng 0 negr
xneg1e a1 b1 vng 0 negr
xneg1f a1 b1 vng 0 negr
xatten a1 b1 att1 att2 0 atten
xalpha1 c1 d1 att1 att2 vdd 0 tn0 tn1 tn2 tn4 tn8 lp0 lp1 lp2 lp4 lp8 lc1 vcp ota
vc1 c1 0 1.0
vd1 d1 0 1.0
itest1 a1 b1 dc 0 ac 1u

* one negr unit alone, its drains held at the node level
xunit ua ub vng 0 negr
vua ua 0 dc 1.0 ac 0.5
vub ub 0 dc 1.0 ac -0.5

.control
op
let level = (v(a2) + v(b2))/2
alter vua dc = $&level
alter vub dc = $&level
ac lin 1 1e3 1e3
* the unit's negative conductance and each node's net conductance, differential
let g_neg = real(i(vua) - i(vub))/2
let g_net2 = -real(1u/(v(a2) - v(b2)))
let g_net1 = -real(1u/(v(a1) - v(b1)))
let ratio_2 = g_neg/(g_net2 + g_neg)
let ratio_1 = 6*g_neg/(g_net1 + 6*g_neg)
let ratio_max = max(ratio_1, ratio_2)
let g_neg_us = g_neg*1e6
let g_net2_us = g_net2*1e6
let g_net1_us = g_net1*1e6
print g_neg_us g_net2_us g_net1_us ratio_1 ratio_2 ratio_max
.endc
