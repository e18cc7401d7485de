* panflf negr: negative against output conductance on nodes 1, 2 and 4, offsets nulled
.param vdd=1.8
.include ../ip/ota.sp
.include ../ip/negr.sp
.include ../ip/cmfb.sp
.include ../ip/atten.sp
.include ../ip/loadbias.sp
.include ../ip/bias.sp
.include ../ip/testsw.sp
.include ../ip/casbias.sp
.include ../ip/clamp.sp
.include ../ip/clampbias.sp

vsupply vdd 0 {vdd}
vrefsrc vrefs 0 1.0
rref vrefs vref 1k
vcmsrc cm 0 1.0
vtrim0 trim0 0 {vdd}
vtrim1 trim1 0 {vdd}
vtrim2 trim2 0 {vdd}
vtrim3 trim3 0 0
vtest test 0 0

xbias vdd 0 vref trim0 trim1 trim2 trim3 tn0 tn1 tn2 tn4 tn8 vcp vng bias
xloads vdd 0 vref tn0 vcp trim0 trim1 trim2 trim3 lp0 lp1 lp2 lp4 lp8 loadbias
xcasbias vcn vref tn0 vdd 0 casbias
xcasswitch vdd 0 trim0 trim1 trim2 trim3 vcp vcn vcp1 vcp2 vcp4 vcp8 vcn1 vcn2 vcn4 vcn8 casswitch
xclampbias vnf vref tn0 vdd 0 clampbias

* Each node is built from the cells of its integrator so that its negr units
* sit behind ammeters (vm*). A DC servo on every node drives the OTA inputs until
* the node's differential level is zero, so no OTA offset pushes the outputs off
* their operating point. Its 1 MOhm, 1 F filter leaves the loop open at 1 kHz.

* node 1: input OTA, five feedback OTAs, attenuator and six negr units
xin1 a1 b1 i1p i1n vdd 0 tn0 tn1 tn2 tn4 tn8 lp0 lp1 lp2 lp4 lp8 lc1 vcp vcn vcp1 vcp2 vcp4 vcp8 vcn1 vcn2 vcn4 vcn8 ota_merged
xfb1 a1 b1 i1p i1n vdd 0 tn0 tn1 tn2 tn4 tn8 lp0 lp1 lp2 lp4 lp8 lc1 vcp vcn vcp1 vcp2 vcp4 vcp8 vcn1 vcn2 vcn4 vcn8 ota_merged scale=0.9848
xfb2 a1 b1 i1p i1n vdd 0 tn0 tn1 tn2 tn4 tn8 lp0 lp1 lp2 lp4 lp8 lc1 vcp vcn vcp1 vcp2 vcp4 vcp8 vcn1 vcn2 vcn4 vcn8 ota_merged
xfb3 a1 b1 i1p i1n vdd 0 tn0 tn1 tn2 tn4 tn8 lp0 lp1 lp2 lp4 lp8 lc1 vcp vcn vcp1 vcp2 vcp4 vcp8 vcn1 vcn2 vcn4 vcn8 ota_merged
xfb4 a1 b1 i1p i1n vdd 0 tn0 tn1 tn2 tn4 tn8 lp0 lp1 lp2 lp4 lp8 lc1 vcp vcn vcp1 vcp2 vcp4 vcp8 vcn1 vcn2 vcn4 vcn8 ota_merged
xfb5 a1 b1 i1p i1n vdd 0 tn0 tn1 tn2 tn4 tn8 lp0 lp1 lp2 lp4 lp8 lc1 vcp vcn vcp1 vcp2 vcp4 vcp8 vcn1 vcn2 vcn4 vcn8 ota_merged
xcm1 a1 b1 vref lc1 vdd 0 tn0 vcp cmfb_n1
xclamp1 a1 b1 vnf vdd 0 clamp
xatten a1 b1 att1 att2 0 atten
vm1p a1 u1p 0
vm1n b1 u1n 0
xneg1a u1p u1n vng 0 negr
xneg1b u1p u1n vng 0 negr
xneg1c u1p u1n vng 0 negr
xneg1d u1p u1n vng 0 negr
xneg1e u1p u1n vng 0 negr
xneg1f u1p u1n vng 0 negr
itest1 b1 a1 dc 0 ac 1u
eservo1 s1 0 a1 b1 -1000
rservo1 s1 f1 1meg
cservo1 f1 0 1
einp1 i1p cm f1 0 0.5
einn1 i1n cm f1 0 -0.5

* node 2: one OTA and one negr unit
xota2 a2 b2 i2p i2n vdd 0 tn0 tn1 tn2 tn4 tn8 lp0 lp1 lp2 lp4 lp8 lc2 vcp vcn vcp1 vcp2 vcp4 vcp8 vcn1 vcn2 vcn4 vcn8 ota_merged
xcm2 a2 b2 vref lc2 vdd 0 tn0 vcp cmfb notas=1
xclamp2 a2 b2 vnf vdd 0 clamp
vm2p a2 u2p 0
vm2n b2 u2n 0
xneg2 u2p u2n vng 0 negr
itest2 b2 a2 dc 0 ac 1u
eservo2 s2 0 a2 b2 -1000
rservo2 s2 f2 1meg
cservo2 f2 0 1
einp2 i2p cm f2 0 0.5
einn2 i2n cm f2 0 -0.5

* node 4: integrator OTA and test OTA, each with its negr unit, steered by testsw
* The network's boost pair, loss doublet and kick sit on a node of their own
* held at the common mode, because in test mode they make node 4 oscillate on
* purpose. Only the line steering acts on the measured node.
xota4 a4 b4 i4p i4n vdd 0 ntn0 ntn1 ntn2 ntn4 ntn8 nlp0 nlp1 nlp2 nlp4 nlp8 nlc4 vcp nvcn vcp1 vcp2 vcp4 vcp8 nvcn1 nvcn2 nvcn4 nvcn8 ota_merged
xtest4 a4 b4 i4p i4n vdd 0 ttn0 ttn1 ttn2 ttn4 ttn8 tlp0 tlp1 tlp2 tlp4 tlp8 tlc4 tvcp tvcn tvcp1 tvcp2 tvcp4 tvcp8 tvcn1 tvcn2 tvcn4 tvcn8 ota_merged
xcm4 a4 b4 vref lc4 vdd 0 tn0 vcp cmfb notas=2
xclamp4 a4 b4 vnf vdd 0 clamp
vm4p a4 u4p 0
vm4n b4 u4n 0
xneg4 u4p u4n nvng 0 negr
xneg4t u4p u4n tvng 0 negr
xtestsw vdd 0 test tn0 tn1 tn2 tn4 tn8 lp0 lp1 lp2 lp4 lp8 vng boostp boostn cm cm
+ ntn0 ntn1 ntn2 ntn4 ntn8 nlp0 nlp1 nlp2 nlp4 nlp8 nvng ttn0 ttn1 ttn2 ttn4 ttn8 tlp0 tlp1 tlp2 tlp4 tlp8 tvng osc vcn nvcn tvcn lc4 nlc4 tlc4 vcp tvcp
+ vcp1 vcp2 vcp4 vcp8 vcn1 vcn2 vcn4 vcn8 nvcn1 nvcn2 nvcn4 nvcn8 tvcn1 tvcn2 tvcn4 tvcn8 tvcp1 tvcp2 tvcp4 tvcp8 testsw
vboostp boostp 0 1.0
vboostn boostn 0 1.0
itest4 b4 a4 dc 0 ac 1u
eservo4 s4 0 a4 b4 -1000
rservo4 s4 f4 1meg
cservo4 f4 0 1
einp4 i4p cm f4 0 0.5
einn4 i4n cm f4 0 -0.5

.control
op
let supply = v(vdd)
set vsup = "$&supply"

* each clamp's conductance across its node at code 7, in units of the 300 uS G,
* against the nodes' loss budget of 0.002 G
foreach node 1 2 4
  let clamp_loss = (@m.xclamp{$node}.xclampp.msky130_fd_pr__pfet_01v8_lvt[gds] + @m.xclamp{$node}.xclampn.msky130_fd_pr__pfet_01v8_lvt[gds])/300u
  echo "clamp_loss_g_{$node} = $&clamp_loss"
end
set ratio_max = 0

foreach code 0 7 15
  foreach pin 0 1 2 3
    let level = (floor($code/2^$pin) - 2*floor($code/2^($pin+1)))*$vsup
    alter vtrim$pin dc = $&level
  end

  foreach mode 0 1
    let level = $mode*$vsup
    alter vtest dc = $&level
    op
    ac lin 1 1e3 1e3

    * one unit's share of the negr current, and the rest of the 1 uA test current
    if $mode = 0
      set nodes = ( 1 2 4 )
      set tag = ""
    else
      set nodes = ( 4 )
      set tag = "t"
    end
    foreach node $nodes
      let vd = v(a$node) - v(b$node)
      let iunits = (i(vm{$node}p) - i(vm{$node}n))/2
      let units = 1
      if $node = 1
        let units = 6
      end
      let g_neg = -real(iunits/vd)/units
      let g_out = real((1u - iunits)/vd)
      let ratio = units*g_neg/g_out
      let g_neg_us = g_neg*1e6
      let g_out_us = g_out*1e6
      echo "ratio_{$node}{$tag}_c{$code} = $&ratio"
      echo "g_neg_{$node}{$tag}_c{$code}_us = $&g_neg_us"
      echo "g_out_{$node}{$tag}_c{$code}_us = $&g_out_us"
      if ratio > $ratio_max
        set ratio_max = "$&ratio"
      end
    end
  end
end

echo "ratio_max = $ratio_max"
.endc
