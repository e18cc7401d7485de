* panflf cmfb: common-mode loop gain broken at the share line, and a common-mode step, nodes 1, 2 and the output
.param vdd=1.8
.include ../ip/ota.sp
.include ../ip/ota_a3.sp
.include ../ip/negr.sp
.include ../ip/cmfb.sp
.include ../ip/atten.sp
.include ../ip/loadbias.sp
.include ../ip/bias.sp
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
xbias vdd 0 vref trim0 trim1 trim2 trim3 tn0 tn1 tn2 tn4 tn8 vcp vng bias
xloads vdd 0 vref tn0 vcp trim0 trim1 trim2 trim3 lp0 lp1 lp2 lp4 lp8 loadbias
xcasbias vcn vref tn0 vdd 0 casbias
xcasswitch vdd 0 trim0 trim1 trim2 trim3 vcp vcn vcp1 vcp2 vcp4 vcp8 vcn1 vcn2 vcn4 vcn8 casswitch
xclampbias vnf vref tn0 vdd 0 clampbias

* node 2: its OTA, negr unit, C2 array, the inputs of the next two OTAs
xcm2 a2 b2 vref lcx2 vdd 0 tn0 vcp cmfb notas=1
vbreak2 lcy2 lcx2 dc 0 ac 0
iinj2 0 lcx2 dc 0 ac 0
xota2 a2 b2 cm cm vdd 0 tn0 tn1 tn2 tn4 tn8 lp0 lp1 lp2 lp4 lp8 lcy2 vcp vcn vcp1 vcp2 vcp4 vcp8 vcn1 vcn2 vcn4 vcn8 ota_merged
xneg2 a2 b2 vng 0 negr
xclamp2 a2 b2 vnf vdd 0 clamp
xcf2p a2 b2 sky130_fd_pr__cap_mim_m3_1 w=24 l=24
xcf2n b2 a2 sky130_fd_pr__cap_mim_m3_1 w=24 l=24
xcg2p a2 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcg2n b2 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xnext2 h2p h2n a2 b2 vdd 0 tn0 tn1 tn2 tn4 tn8 lp0 lp1 lp2 lp4 lp8 lch vcp vcn vcp1 vcp2 vcp4 vcp8 vcn1 vcn2 vcn4 vcn8 ota_merged
xfeed2 h2p h2n b2 a2 vdd 0 tn0 tn1 tn2 tn4 tn8 lp0 lp1 lp2 lp4 lp8 lch vcp vcn vcp1 vcp2 vcp4 vcp8 vcn1 vcn2 vcn4 vcn8 ota_merged
vh2p h2p 0 1.0
vh2n h2n 0 1.0
vlch lch 0 0.7

* node 1: six OTA outputs (the self feedback diode-connected), six negr units, attenuator
xcm1 a1 b1 vref lcx1 vdd 0 tn0 vcp cmfb_n1
vbreak1 lcy1 lcx1 dc 0 ac 0
iinj1 0 lcx1 dc 0 ac 0
xin1 a1 b1 cm cm vdd 0 tn0 tn1 tn2 tn4 tn8 lp0 lp1 lp2 lp4 lp8 lcy1 vcp vcn vcp1 vcp2 vcp4 vcp8 vcn1 vcn2 vcn4 vcn8 ota_merged
xfb1 a1 b1 b1 a1 vdd 0 tn0 tn1 tn2 tn4 tn8 lp0 lp1 lp2 lp4 lp8 lcy1 vcp vcn vcp1 vcp2 vcp4 vcp8 vcn1 vcn2 vcn4 vcn8 ota_merged scale=0.9848
xfb2 a1 b1 cm cm vdd 0 tn0 tn1 tn2 tn4 tn8 lp0 lp1 lp2 lp4 lp8 lcy1 vcp vcn vcp1 vcp2 vcp4 vcp8 vcn1 vcn2 vcn4 vcn8 ota_merged
xfb3 a1 b1 cm cm vdd 0 tn0 tn1 tn2 tn4 tn8 lp0 lp1 lp2 lp4 lp8 lcy1 vcp vcn vcp1 vcp2 vcp4 vcp8 vcn1 vcn2 vcn4 vcn8 ota_merged
xfb4 a1 b1 cm cm vdd 0 tn0 tn1 tn2 tn4 tn8 lp0 lp1 lp2 lp4 lp8 lcy1 vcp vcn vcp1 vcp2 vcp4 vcp8 vcn1 vcn2 vcn4 vcn8 ota_merged
xfb5 a1 b1 cm cm vdd 0 tn0 tn1 tn2 tn4 tn8 lp0 lp1 lp2 lp4 lp8 lcy1 vcp vcn vcp1 vcp2 vcp4 vcp8 vcn1 vcn2 vcn4 vcn8 ota_merged
xneg1a a1 b1 vng 0 negr
xneg1b a1 b1 vng 0 negr
xneg1c a1 b1 vng 0 negr
xneg1d a1 b1 vng 0 negr
xneg1e a1 b1 vng 0 negr
xneg1f a1 b1 vng 0 negr
xclamp1 a1 b1 vnf vdd 0 clamp
xcf1p a1 b1 sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xcf1n b1 a1 sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xcg1p a1 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcg1n b1 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xatten a1 b1 att1 att2 0 atten
xnext1 h1p h1n a1 b1 vdd 0 tn0 tn1 tn2 tn4 tn8 lp0 lp1 lp2 lp4 lp8 lch vcp vcn vcp1 vcp2 vcp4 vcp8 vcn1 vcn2 vcn4 vcn8 ota_merged
xalpha1 h1p h1n att1 att2 vdd 0 tn0 tn1 tn2 tn4 tn8 lp0 lp1 lp2 lp4 lp8 lch vcp vcn vcp1 vcp2 vcp4 vcp8 vcn1 vcn2 vcn4 vcn8 ota_merged
vh1p h1p 0 1.0
vh1n h1n 0 1.0

* output: load OTA diode-connected, the three weighted OTAs, 1 pF a side
xcmo ao bo vref lcxo vdd 0 tn0 vcp cmfb notas=3.11
vbreako lcyo lcxo dc 0 ac 0
iinjo 0 lcxo dc 0 ac 0
xloado ao bo bo ao vdd 0 tn0 tn1 tn2 tn4 tn8 lp0 lp1 lp2 lp4 lp8 lcyo vcp vcn vcp1 vcp2 vcp4 vcp8 vcn1 vcn2 vcn4 vcn8 ota_merged
xa1o ao bo cm cm vdd 0 tn0 tn1 tn2 tn4 tn8 lp0 lp1 lp2 lp4 lp8 lcyo vcp vcn vcp1 vcp2 vcp4 vcp8 vcn1 vcn2 vcn4 vcn8 ota_merged
xa3o ao bo cm cm vdd 0 tn0 tn1 tn2 tn4 tn8 lp0 lp1 lp2 lp4 lp8 lcyo vcp vcn vcp1 vcp2 vcp4 vcp8 vcn1 vcn2 vcn4 vcn8 ota_a3
xa5o ao bo cm cm vdd 0 tn0 tn1 tn2 tn4 tn8 lp0 lp1 lp2 lp4 lp8 lcyo vcp vcn vcp1 vcp2 vcp4 vcp8 vcn1 vcn2 vcn4 vcn8 ota_merged
cloadp ao 0 1p
cloadn bo 0 1p

* common-mode steps of 2 uA a side at 1 us, a tenth of a node's share current
istep1p a1 0 dc 0 pulse(0 2u 1u 2n 2n 1 2)
istep1n b1 0 dc 0 pulse(0 2u 1u 2n 2n 1 2)
istep2p a2 0 dc 0 pulse(0 2u 1u 2n 2n 1 2)
istep2n b2 0 dc 0 pulse(0 2u 1u 2n 2n 1 2)
istepop ao 0 dc 0 pulse(0 2u 1u 2n 2n 1 2)
istepon bo 0 dc 0 pulse(0 2u 1u 2n 2n 1 2)

.control
* Loop gain at each break from two runs: a series voltage injected (tv), then a
* current injected into the cmfb side (ti). The share master's impedance is close
* to that of the share gates it drives, so neither run alone reads the loop gain;
* python3 -m panflf.measure loop combines them. One break at a time, since the
* loops share the bias lines.
foreach node 1 2 o
  alter vbreak$node acmag=1
  ac dec 40 1e3 1e9
  let tv = -v(lcx$node)/v(lcy$node)
  set voltage_run = $curplot
  alter vbreak$node acmag=0
  alter iinj$node acmag=1
  ac dec 40 1e3 1e9
  let ti = (1 + i(vbreak$node))/(-i(vbreak$node))
  let tv = {$voltage_run}.tv
  wrdata cmfb_loop_{$node}.txt tv ti
  alter iinj$node acmag=0
end

* step response: time from the step until each level stays within 10% of its
* move from before the step; the loops close through the 0 V break sources
tran 1n 2.5u
set slowest = 0
foreach node 1 2 o
  let level = (v(a$node) + v(b$node))/2
  meas tran before_$node find level at=0.99u
  meas tran after_$node find level at=2.5u
  let band = 0.1*abs(after_$node - before_$node)
  let outside = abs(level - after_$node) gt band
  let settle_ns = 1e9*(vecmax(time*outside) - 1u)
  let move_mv = 1e3*(after_$node - before_$node)
  echo "step_move_mv_$node = $&move_mv"
  echo "step_settle_ns_$node = $&settle_ns"
  if settle_ns > $slowest
    set slowest = "$&settle_ns"
  end
end
echo "step_settle_ns = $slowest"
.endc
