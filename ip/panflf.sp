* panflf: fifth-order elliptic FLF gm-C low-pass filter
.include integ.sp
.include ota_a3.sp
.include atten.sp
.include loadbias.sp
.include bias.sp
.include testsw.sp
.include casbias.sp
.include clampbias.sp
.include trimcap.sp

.subckt panflf vinp vinn voutp voutn vdd vss vref trim0 trim1 trim2 trim3 test osc

* bias lines
xbias vdd vss vref trim0 trim1 trim2 trim3 tn0 tn1 tn2 tn4 tn8 vcp vng bias
xloads vdd vss vref tn0 vcp trim0 trim1 trim2 trim3 lp0 lp1 lp2 lp4 lp8 loadbias
xcasbias vcn vref tn0 vdd vss casbias
xclampbias vnf vref tn0 vdd vss clampbias
xtrimsel vdd vss trim0 trim1 trim2 trim3 sel1 sel2 sel4 sel8 trimsel
xcasswitch vdd vss trim0 trim1 trim2 trim3 vcp vcn vcp1 vcp2 vcp4 vcp8 vcn1 vcn2 vcn4 vcn8 casswitch

* node 1: input OTA, leader feedback from all five nodes
xint1 n1p n1n vinp vinn vdd vss vref tn0 tn1 tn2 tn4 tn8 lp0 lp1 lp2 lp4 lp8 vcp vcn vcp1 vcp2 vcp4 vcp8 vcn1 vcn2 vcn4 vcn8 vng lc1 tn0 vnf integ_n1_merged
* the self feedback is 1.6% short of G, because the node already loses that much
* through its six OTA outputs and the attenuator
xfb1 n1p n1n n1n n1p vdd vss tn0 tn1 tn2 tn4 tn8 lp0 lp1 lp2 lp4 lp8 lc1 vcp vcn vcp1 vcp2 vcp4 vcp8 vcn1 vcn2 vcn4 vcn8 ota_merged scale=0.9908
xfb2 n1p n1n n2n n2p vdd vss tn0 tn1 tn2 tn4 tn8 lp0 lp1 lp2 lp4 lp8 lc1 vcp vcn vcp1 vcp2 vcp4 vcp8 vcn1 vcn2 vcn4 vcn8 ota_merged
xfb3 n1p n1n n3n n3p vdd vss tn0 tn1 tn2 tn4 tn8 lp0 lp1 lp2 lp4 lp8 lc1 vcp vcn vcp1 vcp2 vcp4 vcp8 vcn1 vcn2 vcn4 vcn8 ota_merged
xfb4 n1p n1n n4n n4p vdd vss tn0 tn1 tn2 tn4 tn8 lp0 lp1 lp2 lp4 lp8 lc1 vcp vcn vcp1 vcp2 vcp4 vcp8 vcn1 vcn2 vcn4 vcn8 ota_merged
xfb5 n1p n1n n5n n5p vdd vss tn0 tn1 tn2 tn4 tn8 lp0 lp1 lp2 lp4 lp8 lc1 vcp vcn vcp1 vcp2 vcp4 vcp8 vcn1 vcn2 vcn4 vcn8 ota_merged
xneg1b n1p n1n vng vss negr
xneg1c n1p n1n vng vss negr
xneg1d n1p n1n vng vss negr
xneg1e n1p n1n vng vss negr
xneg1f n1p n1n vng vss negr
xc1p1 n1p n1n sky130_fd_pr__cap_mim_m3_1 w=9.53 l=9.53
xc1p2 n1p n1n sky130_fd_pr__cap_mim_m3_1 w=9.53 l=9.53
xc1ptrim n1p n1n sky130_fd_pr__cap_mim_m3_1 w=3.94 l=3.94
xc1n1 n1n n1p sky130_fd_pr__cap_mim_m3_1 w=9.53 l=9.53
xc1n2 n1n n1p sky130_fd_pr__cap_mim_m3_1 w=9.53 l=9.53
xc1ntrim n1n n1p sky130_fd_pr__cap_mim_m3_1 w=3.94 l=3.94
xtcap1 n1p n1n trim0 trim1 trim2 trim3 vss trimcap fingers=0.94 base=18

* nodes 2 to 5
xint2 n2p n2n n1p n1n vdd vss vref tn0 tn1 tn2 tn4 tn8 lp0 lp1 lp2 lp4 lp8 vcp vcn vcp1 vcp2 vcp4 vcp8 vcn1 vcn2 vcn4 vcn8 vng lc2 tn0 vnf integ_merged notas=1

xint3 n3p n3n n2p n2n vdd vss vref tn0 tn1 tn2 tn4 tn8 lp0 lp1 lp2 lp4 lp8 vcp vcn vcp1 vcp2 vcp4 vcp8 vcn1 vcn2 vcn4 vcn8 vng lc3 tn0 vnf integ_merged notas=1
xc3p1 n3p n3n sky130_fd_pr__cap_mim_m3_1 w=9.53 l=9.53
xc3p2 n3p n3n sky130_fd_pr__cap_mim_m3_1 w=9.53 l=9.53
xc3p3 n3p n3n sky130_fd_pr__cap_mim_m3_1 w=9.53 l=9.53
xc3p4 n3p n3n sky130_fd_pr__cap_mim_m3_1 w=9.53 l=9.53
xc3p5 n3p n3n sky130_fd_pr__cap_mim_m3_1 w=9.53 l=9.53
xc3p6 n3p n3n sky130_fd_pr__cap_mim_m3_1 w=9.53 l=9.53
xc3p7 n3p n3n sky130_fd_pr__cap_mim_m3_1 w=9.53 l=9.53
xc3p8 n3p n3n sky130_fd_pr__cap_mim_m3_1 w=9.53 l=9.53
xc3p9 n3p n3n sky130_fd_pr__cap_mim_m3_1 w=9.53 l=9.53
xc3ptrim n3p n3n sky130_fd_pr__cap_mim_m3_1 w=9.71 l=9.71
xc3n1 n3n n3p sky130_fd_pr__cap_mim_m3_1 w=9.53 l=9.53
xc3n2 n3n n3p sky130_fd_pr__cap_mim_m3_1 w=9.53 l=9.53
xc3n3 n3n n3p sky130_fd_pr__cap_mim_m3_1 w=9.53 l=9.53
xc3n4 n3n n3p sky130_fd_pr__cap_mim_m3_1 w=9.53 l=9.53
xc3n5 n3n n3p sky130_fd_pr__cap_mim_m3_1 w=9.53 l=9.53
xc3n6 n3n n3p sky130_fd_pr__cap_mim_m3_1 w=9.53 l=9.53
xc3n7 n3n n3p sky130_fd_pr__cap_mim_m3_1 w=9.53 l=9.53
xc3n8 n3n n3p sky130_fd_pr__cap_mim_m3_1 w=9.53 l=9.53
xc3n9 n3n n3p sky130_fd_pr__cap_mim_m3_1 w=9.53 l=9.53
xc3ntrim n3n n3p sky130_fd_pr__cap_mim_m3_1 w=9.71 l=9.71
xtcap3 n3p n3n trim0 trim1 trim2 trim3 vss trimcap fingers=1.82 base=32

* node 4 takes its lines through the test-mode network, which swaps its
* input OTA for the test OTA cross-wired from node 5
xint4 n4p n4n n3p n3n vdd vss vref ntn0 ntn1 ntn2 ntn4 ntn8 nlp0 nlp1 nlp2 nlp4 nlp8 vcp nvcn vcp1 vcp2 vcp4 vcp8 nvcn1 nvcn2 nvcn4 nvcn8 nvng lc4 nlc4 tn0 vnf integ_n4_merged
xtest4 n4p n4n n5n n5p vdd vss ttn0 ttn1 ttn2 ttn4 ttn8 tlp0 tlp1 tlp2 tlp4 tlp8 tlc4 tvcp tvcn tvcp1 tvcp2 tvcp4 tvcp8 tvcn1 tvcn2 tvcn4 tvcn8 ota_merged
xneg4t n4p n4n tvng vss negr
xc4p1 n4p n4n sky130_fd_pr__cap_mim_m3_1 w=9.53 l=9.53
xc4p2 n4p n4n sky130_fd_pr__cap_mim_m3_1 w=9.53 l=9.53
xc4p3 n4p n4n sky130_fd_pr__cap_mim_m3_1 w=9.53 l=9.53
xc4p4 n4p n4n sky130_fd_pr__cap_mim_m3_1 w=9.53 l=9.53
xc4p5 n4p n4n sky130_fd_pr__cap_mim_m3_1 w=9.53 l=9.53
xc4p6 n4p n4n sky130_fd_pr__cap_mim_m3_1 w=9.53 l=9.53
xc4p7 n4p n4n sky130_fd_pr__cap_mim_m3_1 w=9.53 l=9.53
xc4p8 n4p n4n sky130_fd_pr__cap_mim_m3_1 w=9.53 l=9.53
xc4p9 n4p n4n sky130_fd_pr__cap_mim_m3_1 w=9.53 l=9.53
xc4p10 n4p n4n sky130_fd_pr__cap_mim_m3_1 w=9.53 l=9.53
xc4p11 n4p n4n sky130_fd_pr__cap_mim_m3_1 w=9.53 l=9.53
xc4ptrim n4p n4n sky130_fd_pr__cap_mim_m3_1 w=3.93 l=3.93
xc4n1 n4n n4p sky130_fd_pr__cap_mim_m3_1 w=9.53 l=9.53
xc4n2 n4n n4p sky130_fd_pr__cap_mim_m3_1 w=9.53 l=9.53
xc4n3 n4n n4p sky130_fd_pr__cap_mim_m3_1 w=9.53 l=9.53
xc4n4 n4n n4p sky130_fd_pr__cap_mim_m3_1 w=9.53 l=9.53
xc4n5 n4n n4p sky130_fd_pr__cap_mim_m3_1 w=9.53 l=9.53
xc4n6 n4n n4p sky130_fd_pr__cap_mim_m3_1 w=9.53 l=9.53
xc4n7 n4n n4p sky130_fd_pr__cap_mim_m3_1 w=9.53 l=9.53
xc4n8 n4n n4p sky130_fd_pr__cap_mim_m3_1 w=9.53 l=9.53
xc4n9 n4n n4p sky130_fd_pr__cap_mim_m3_1 w=9.53 l=9.53
xc4n10 n4n n4p sky130_fd_pr__cap_mim_m3_1 w=9.53 l=9.53
xc4n11 n4n n4p sky130_fd_pr__cap_mim_m3_1 w=9.53 l=9.53
xc4ntrim n4n n4p sky130_fd_pr__cap_mim_m3_1 w=3.93 l=3.93
xtcap4 n4p n4n trim0 trim1 trim2 trim3 vss trimcap fingers=2.24 base=32
xtestsw vdd vss test tn0 tn1 tn2 tn4 tn8 lp0 lp1 lp2 lp4 lp8 vng n4p n4n n5p n5n
+ ntn0 ntn1 ntn2 ntn4 ntn8 nlp0 nlp1 nlp2 nlp4 nlp8 nvng ttn0 ttn1 ttn2 ttn4 ttn8 tlp0 tlp1 tlp2 tlp4 tlp8 tvng osc
+ vcn nvcn tvcn lc4 nlc4 tlc4 vcp tvcp
+ vcp1 vcp2 vcp4 vcp8 vcn1 vcn2 vcn4 vcn8 nvcn1 nvcn2 nvcn4 nvcn8 tvcn1 tvcn2 tvcn4 tvcn8 tvcp1 tvcp2 tvcp4 tvcp8 testsw

xint5 n5p n5n n4p n4n vdd vss vref tn0 tn1 tn2 tn4 tn8 lp0 lp1 lp2 lp4 lp8 vcp vcn vcp1 vcp2 vcp4 vcp8 vcn1 vcn2 vcn4 vcn8 vng lc5 tn0 vnf integ_merged notas=1
xc5p1 n5p n5n sky130_fd_pr__cap_mim_m3_1 w=9.53 l=9.53
xc5p2 n5p n5n sky130_fd_pr__cap_mim_m3_1 w=9.53 l=9.53
xc5p3 n5p n5n sky130_fd_pr__cap_mim_m3_1 w=9.53 l=9.53
xc5p4 n5p n5n sky130_fd_pr__cap_mim_m3_1 w=9.53 l=9.53
xc5p5 n5p n5n sky130_fd_pr__cap_mim_m3_1 w=9.53 l=9.53
xc5p6 n5p n5n sky130_fd_pr__cap_mim_m3_1 w=9.53 l=9.53
xc5p7 n5p n5n sky130_fd_pr__cap_mim_m3_1 w=9.53 l=9.53
xc5p8 n5p n5n sky130_fd_pr__cap_mim_m3_1 w=9.53 l=9.53
xc5p9 n5p n5n sky130_fd_pr__cap_mim_m3_1 w=9.53 l=9.53
xc5p10 n5p n5n sky130_fd_pr__cap_mim_m3_1 w=9.53 l=9.53
xc5p11 n5p n5n sky130_fd_pr__cap_mim_m3_1 w=9.53 l=9.53
xc5p12 n5p n5n sky130_fd_pr__cap_mim_m3_1 w=9.53 l=9.53
xc5p13 n5p n5n sky130_fd_pr__cap_mim_m3_1 w=9.53 l=9.53
xc5p14 n5p n5n sky130_fd_pr__cap_mim_m3_1 w=9.53 l=9.53
xc5p15 n5p n5n sky130_fd_pr__cap_mim_m3_1 w=9.53 l=9.53
xc5p16 n5p n5n sky130_fd_pr__cap_mim_m3_1 w=9.53 l=9.53
xc5p17 n5p n5n sky130_fd_pr__cap_mim_m3_1 w=9.53 l=9.53
xc5p18 n5p n5n sky130_fd_pr__cap_mim_m3_1 w=9.53 l=9.53
xc5p19 n5p n5n sky130_fd_pr__cap_mim_m3_1 w=9.53 l=9.53
xc5p20 n5p n5n sky130_fd_pr__cap_mim_m3_1 w=9.53 l=9.53
xc5p21 n5p n5n sky130_fd_pr__cap_mim_m3_1 w=9.53 l=9.53
xc5p22 n5p n5n sky130_fd_pr__cap_mim_m3_1 w=9.53 l=9.53
xc5p23 n5p n5n sky130_fd_pr__cap_mim_m3_1 w=9.53 l=9.53
xc5p24 n5p n5n sky130_fd_pr__cap_mim_m3_1 w=9.53 l=9.53
xc5p25 n5p n5n sky130_fd_pr__cap_mim_m3_1 w=9.53 l=9.53
xc5p26 n5p n5n sky130_fd_pr__cap_mim_m3_1 w=9.53 l=9.53
xc5p27 n5p n5n sky130_fd_pr__cap_mim_m3_1 w=9.53 l=9.53
xc5p28 n5p n5n sky130_fd_pr__cap_mim_m3_1 w=9.53 l=9.53
xc5p29 n5p n5n sky130_fd_pr__cap_mim_m3_1 w=9.53 l=9.53
xc5p30 n5p n5n sky130_fd_pr__cap_mim_m3_1 w=9.53 l=9.53
xc5p31 n5p n5n sky130_fd_pr__cap_mim_m3_1 w=9.53 l=9.53
xc5p32 n5p n5n sky130_fd_pr__cap_mim_m3_1 w=9.53 l=9.53
xc5p33 n5p n5n sky130_fd_pr__cap_mim_m3_1 w=9.53 l=9.53
xc5p34 n5p n5n sky130_fd_pr__cap_mim_m3_1 w=9.53 l=9.53
xc5ptrim n5p n5n sky130_fd_pr__cap_mim_m3_1 w=3.81 l=3.81
xc5n1 n5n n5p sky130_fd_pr__cap_mim_m3_1 w=9.53 l=9.53
xc5n2 n5n n5p sky130_fd_pr__cap_mim_m3_1 w=9.53 l=9.53
xc5n3 n5n n5p sky130_fd_pr__cap_mim_m3_1 w=9.53 l=9.53
xc5n4 n5n n5p sky130_fd_pr__cap_mim_m3_1 w=9.53 l=9.53
xc5n5 n5n n5p sky130_fd_pr__cap_mim_m3_1 w=9.53 l=9.53
xc5n6 n5n n5p sky130_fd_pr__cap_mim_m3_1 w=9.53 l=9.53
xc5n7 n5n n5p sky130_fd_pr__cap_mim_m3_1 w=9.53 l=9.53
xc5n8 n5n n5p sky130_fd_pr__cap_mim_m3_1 w=9.53 l=9.53
xc5n9 n5n n5p sky130_fd_pr__cap_mim_m3_1 w=9.53 l=9.53
xc5n10 n5n n5p sky130_fd_pr__cap_mim_m3_1 w=9.53 l=9.53
xc5n11 n5n n5p sky130_fd_pr__cap_mim_m3_1 w=9.53 l=9.53
xc5n12 n5n n5p sky130_fd_pr__cap_mim_m3_1 w=9.53 l=9.53
xc5n13 n5n n5p sky130_fd_pr__cap_mim_m3_1 w=9.53 l=9.53
xc5n14 n5n n5p sky130_fd_pr__cap_mim_m3_1 w=9.53 l=9.53
xc5n15 n5n n5p sky130_fd_pr__cap_mim_m3_1 w=9.53 l=9.53
xc5n16 n5n n5p sky130_fd_pr__cap_mim_m3_1 w=9.53 l=9.53
xc5n17 n5n n5p sky130_fd_pr__cap_mim_m3_1 w=9.53 l=9.53
xc5n18 n5n n5p sky130_fd_pr__cap_mim_m3_1 w=9.53 l=9.53
xc5n19 n5n n5p sky130_fd_pr__cap_mim_m3_1 w=9.53 l=9.53
xc5n20 n5n n5p sky130_fd_pr__cap_mim_m3_1 w=9.53 l=9.53
xc5n21 n5n n5p sky130_fd_pr__cap_mim_m3_1 w=9.53 l=9.53
xc5n22 n5n n5p sky130_fd_pr__cap_mim_m3_1 w=9.53 l=9.53
xc5n23 n5n n5p sky130_fd_pr__cap_mim_m3_1 w=9.53 l=9.53
xc5n24 n5n n5p sky130_fd_pr__cap_mim_m3_1 w=9.53 l=9.53
xc5n25 n5n n5p sky130_fd_pr__cap_mim_m3_1 w=9.53 l=9.53
xc5n26 n5n n5p sky130_fd_pr__cap_mim_m3_1 w=9.53 l=9.53
xc5n27 n5n n5p sky130_fd_pr__cap_mim_m3_1 w=9.53 l=9.53
xc5n28 n5n n5p sky130_fd_pr__cap_mim_m3_1 w=9.53 l=9.53
xc5n29 n5n n5p sky130_fd_pr__cap_mim_m3_1 w=9.53 l=9.53
xc5n30 n5n n5p sky130_fd_pr__cap_mim_m3_1 w=9.53 l=9.53
xc5n31 n5n n5p sky130_fd_pr__cap_mim_m3_1 w=9.53 l=9.53
xc5n32 n5n n5p sky130_fd_pr__cap_mim_m3_1 w=9.53 l=9.53
xc5n33 n5n n5p sky130_fd_pr__cap_mim_m3_1 w=9.53 l=9.53
xc5n34 n5n n5p sky130_fd_pr__cap_mim_m3_1 w=9.53 l=9.53
xc5ntrim n5n n5p sky130_fd_pr__cap_mim_m3_1 w=3.81 l=3.81
xtcap5 n5p n5n trim0 trim1 trim2 trim3 vss trimcap fingers=6.47 base=27

* output: alpha1 through the attenuator, alpha3, alpha5, into a diode-connected load OTA
xatten n1p n1n a1p a1n vss atten
xa1 voutp voutn a1p a1n vdd vss tn0 tn1 tn2 tn4 tn8 lp0 lp1 lp2 lp4 lp8 lco vcp vcn vcp1 vcp2 vcp4 vcp8 vcn1 vcn2 vcn4 vcn8 ota_merged
xa3 voutp voutn n3p n3n vdd vss tn0 tn1 tn2 tn4 tn8 lp0 lp1 lp2 lp4 lp8 lco vcp vcn vcp1 vcp2 vcp4 vcp8 vcn1 vcn2 vcn4 vcn8 ota_a3
xa5 voutp voutn n5p n5n vdd vss tn0 tn1 tn2 tn4 tn8 lp0 lp1 lp2 lp4 lp8 lco vcp vcn vcp1 vcp2 vcp4 vcp8 vcn1 vcn2 vcn4 vcn8 ota_merged
xload voutp voutn voutn voutp vdd vss tn0 tn1 tn2 tn4 tn8 lp0 lp1 lp2 lp4 lp8 lco vcp vcn vcp1 vcp2 vcp4 vcp8 vcn1 vcn2 vcn4 vcn8 ota_merged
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
