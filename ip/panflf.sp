* panflf: fifth-order elliptic FLF gm-C low-pass filter
.include integ.sp
.include ota_a3.sp
.include atten.sp
.include loadbias.sp
.include bias.sp
.include testsw.sp
.include casbias.sp
.include clampbias.sp

.subckt panflf vinp vinn voutp voutn vdd vss vref trim0 trim1 trim2 trim3 test osc

* bias lines
xbias vdd vss vref trim0 trim1 trim2 trim3 tn0 tn1 tn2 tn4 tn8 vcp vng bias
xloads vdd vss tn0 vcp trim0 trim1 trim2 trim3 lp0 lp1 lp2 lp4 lp8 loadbias
xcasbias vcn vref tn0 vdd vss casbias
xclampbias vnf vref tn0 vdd vss clampbias

* node 1: input OTA, leader feedback from all five nodes
xint1 n1p n1n vinp vinn vdd vss vref tn0 tn1 tn2 tn4 tn8 lp0 lp1 lp2 lp4 lp8 vcp vcn vng lc1 tn0 vnf integ notas=6
* the self feedback is 1.6% short of G, because the node already loses that much
* through its six OTA outputs and the attenuator
xfb1 n1p n1n n1n n1p vdd vss tn0 tn1 tn2 tn4 tn8 lp0 lp1 lp2 lp4 lp8 lc1 vcp vcn ota scale=0.9896
xfb2 n1p n1n n2n n2p vdd vss tn0 tn1 tn2 tn4 tn8 lp0 lp1 lp2 lp4 lp8 lc1 vcp vcn ota
xfb3 n1p n1n n3n n3p vdd vss tn0 tn1 tn2 tn4 tn8 lp0 lp1 lp2 lp4 lp8 lc1 vcp vcn ota
xfb4 n1p n1n n4n n4p vdd vss tn0 tn1 tn2 tn4 tn8 lp0 lp1 lp2 lp4 lp8 lc1 vcp vcn ota
xfb5 n1p n1n n5n n5p vdd vss tn0 tn1 tn2 tn4 tn8 lp0 lp1 lp2 lp4 lp8 lc1 vcp vcn ota
xneg1b n1p n1n vng vss negr
xneg1c n1p n1n vng vss negr
xneg1d n1p n1n vng vss negr
xneg1e n1p n1n vng vss negr
xneg1f n1p n1n vng vss negr
xc1p n1p n1n sky130_fd_pr__cap_mim_m3_1 w=15.404 l=15.404
xc1n n1n n1p sky130_fd_pr__cap_mim_m3_1 w=15.404 l=15.404

* nodes 2 to 5
xint2 n2p n2n n1p n1n vdd vss vref tn0 tn1 tn2 tn4 tn8 lp0 lp1 lp2 lp4 lp8 vcp vcn vng lc2 tn0 vnf integ notas=1

xint3 n3p n3n n2p n2n vdd vss vref tn0 tn1 tn2 tn4 tn8 lp0 lp1 lp2 lp4 lp8 vcp vcn vng lc3 tn0 vnf integ notas=1
xc3p n3p n3n sky130_fd_pr__cap_mim_m3_1 w=32.448 l=32.448
xc3n n3n n3p sky130_fd_pr__cap_mim_m3_1 w=32.448 l=32.448

* node 4 takes its lines through the test-mode network, which swaps its
* input OTA for the test OTA cross-wired from node 5
xint4 n4p n4n n3p n3n vdd vss vref ntn0 ntn1 ntn2 ntn4 ntn8 nlp0 nlp1 nlp2 nlp4 nlp8 vcp vcn nvng lc4 tn0 vnf integ notas=2
xtest4 n4p n4n n5n n5p vdd vss ttn0 ttn1 ttn2 ttn4 ttn8 tlp0 tlp1 tlp2 tlp4 tlp8 tlc4 vcp tvcn ota
xneg4t n4p n4n tvng vss negr
xc4p n4p n4n sky130_fd_pr__cap_mim_m3_1 w=34.451 l=34.451
xc4n n4n n4p sky130_fd_pr__cap_mim_m3_1 w=34.451 l=34.451
xtestsw vdd vss test tn0 tn1 tn2 tn4 tn8 lp0 lp1 lp2 lp4 lp8 vng n4p n4n n5p n5n
+ ntn0 ntn1 ntn2 ntn4 ntn8 nlp0 nlp1 nlp2 nlp4 nlp8 nvng ttn0 ttn1 ttn2 ttn4 ttn8 tlp0 tlp1 tlp2 tlp4 tlp8 tvng osc vcn tvcn lc4 tlc4 testsw

xint5 n5p n5n n4p n4n vdd vss vref tn0 tn1 tn2 tn4 tn8 lp0 lp1 lp2 lp4 lp8 vcp vcn vng lc5 tn0 vnf integ notas=1
xc5p n5p n5n sky130_fd_pr__cap_mim_m3_1 w=59.612 l=59.612
xc5n n5n n5p sky130_fd_pr__cap_mim_m3_1 w=59.612 l=59.612

* output: alpha1 through the attenuator, alpha3, alpha5, into a diode-connected load OTA
xatten n1p n1n a1p a1n vss atten
xa1 voutp voutn a1p a1n vdd vss tn0 tn1 tn2 tn4 tn8 lp0 lp1 lp2 lp4 lp8 lco vcp vcn ota
xa3 voutp voutn n3p n3n vdd vss tn0 tn1 tn2 tn4 tn8 lp0 lp1 lp2 lp4 lp8 lco vcp vcn ota_a3
xa5 voutp voutn n5p n5n vdd vss tn0 tn1 tn2 tn4 tn8 lp0 lp1 lp2 lp4 lp8 lco vcp vcn ota
xload voutp voutn voutn voutp vdd vss tn0 tn1 tn2 tn4 tn8 lp0 lp1 lp2 lp4 lp8 lco vcp vcn ota
xcmo voutp voutn vref lco vdd vss tn0 vcp cmfb notas=3.11

* estimated wire loads, 10 fF a side on each signal node
cw1p n1p vss 10f
cw1n n1n vss 10f
cw2p n2p vss 10f
cw2n n2n vss 10f
cw3p n3p vss 10f
cw3n n3n vss 10f
cw4p n4p vss 10f
cw4n n4n vss 10f
cw5p n5p vss 10f
cw5n n5n vss 10f
cwop voutp vss 10f
cwon voutn vss 10f
.ends panflf
