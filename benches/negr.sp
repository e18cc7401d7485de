* panflf negr: negative conductance against the OTA output conductance, nodes 1 and 2
.param vdd=1.8
.include ../ip/integ.sp
.include ../ip/atten.sp
.include ../ip/loadbias.sp
.include ../ip/bias.sp
.include ../ip/clampbias.sp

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
xcasbias vcn vref tn0 vdd 0 casbias
xclampbias vnf vref tn0 vdd 0 clampbias

* node 2 without its negr unit: one OTA output, input held, and a test current
xota2 a2 b2 cm cm vdd 0 tn0 tn1 tn2 tn4 tn8 lp0 lp1 lp2 lp4 lp8 lc2 vcp vcn ota
xcm2 a2 b2 vref lc2 vdd 0 tn0 vcp cmfb notas=1
itest2 a2 b2 dc 0 ac 1u

* node 1 without its negr units: six OTA outputs and the attenuator
xin1 a1 b1 cm cm vdd 0 tn0 tn1 tn2 tn4 tn8 lp0 lp1 lp2 lp4 lp8 lc1 vcp vcn ota
xfb1 a1 b1 cm cm vdd 0 tn0 tn1 tn2 tn4 tn8 lp0 lp1 lp2 lp4 lp8 lc1 vcp vcn ota scale=0.984
xfb2 a1 b1 cm cm vdd 0 tn0 tn1 tn2 tn4 tn8 lp0 lp1 lp2 lp4 lp8 lc1 vcp vcn ota
xfb3 a1 b1 cm cm vdd 0 tn0 tn1 tn2 tn4 tn8 lp0 lp1 lp2 lp4 lp8 lc1 vcp vcn ota
xfb4 a1 b1 cm cm vdd 0 tn0 tn1 tn2 tn4 tn8 lp0 lp1 lp2 lp4 lp8 lc1 vcp vcn ota
xfb5 a1 b1 cm cm vdd 0 tn0 tn1 tn2 tn4 tn8 lp0 lp1 lp2 lp4 lp8 lc1 vcp vcn ota
xcm1 a1 b1 vref lc1 vdd 0 tn0 vcp cmfb notas=6
xatten a1 b1 att1 att2 0 atten
xalpha1 c1 d1 att1 att2 vdd 0 tn0 tn1 tn2 tn4 tn8 lp0 lp1 lp2 lp4 lp8 lc1 vcp vcn ota
vc1 c1 0 1.0
vd1 d1 0 1.0
itest1 a1 b1 dc 0 ac 1u

* one negr unit alone, its drains held at the node level
xunit ua ub vng 0 negr
vua ua 0 dc 1.0 ac 0.5
vub ub 0 dc 1.0 ac -0.5

* the whole node-2 cell, for its gain and its differential offset
xcell e2 f2 cm cm vdd 0 vref tn0 tn1 tn2 tn4 tn8 lp0 lp1 lp2 lp4 lp8 vcp vcn vng lce tn0 vnf integ notas=1
itestc e2 f2 dc 0 ac 1u

.control
op
let level = (v(a2) + v(b2))/2
alter vua dc = $&level
alter vub dc = $&level
let offset = 1e3*abs(v(e2) - v(f2))
set offset = "$&offset"
ac lin 1 1e3 1e3

* conductances are differential; the unit's is the size of its negative conductance
let g_neg = real(i(vua) - i(vub))/2
let g_out2 = -real(1u/(v(a2) - v(b2)))
let g_out1 = -real(1u/(v(a1) - v(b1)))
let g_cell = -real(1u/(v(e2) - v(f2)))
let ratio_2 = g_neg/g_out2
let ratio_1 = 6*g_neg/g_out1
let ratio_max = max(ratio_1, ratio_2)
let g_neg_us = g_neg*1e6
let g_out2_us = g_out2*1e6
let g_out1_us = g_out1*1e6
let g_cell_us = g_cell*1e6
let offset2_mv = $offset
print g_neg_us g_out2_us g_out1_us g_cell_us offset2_mv ratio_1 ratio_2 ratio_max
.endc
