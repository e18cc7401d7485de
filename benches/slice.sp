* panflf slice: one OTA at trim code 7 (23 slices), its G, native node gain, noise and saturation margins
.param vdd=1.8
.param vincm=1.0 peak=0 outpeak=0
.include ../ip/ota.sp
.include ../ip/cmfb.sp
.include ../ip/loadbias.sp
.include ../ip/casbias.sp
.include ../ip/bias.sp

vsupply vdd 0 {vdd}
vrefsrc vrefs 0 1.0
rref vrefs vref 1k
vtrim0 trim0 0 {vdd}
vtrim1 trim1 0 {vdd}
vtrim2 trim2 0 {vdd}
vtrim3 trim3 0 0
xbias vdd 0 vref trim0 trim1 trim2 trim3 tn0 tn1 tn2 tn4 tn8 vcp vng bias
xloads vdd 0 vref tn0 vcp trim0 trim1 trim2 trim3 lp0 lp1 lp2 lp4 lp8 loadbias
xcasbias vcn vref tn0 vdd 0 casbias
xcasswitch vdd 0 trim0 trim1 trim2 trim3 vcp vcn vcp1 vcp2 vcp4 vcp8 vcn1 vcn2 vcn4 vcn8 casswitch

* OTA with its outputs held at 1.0 V, for G and the output noise current
xheld heldp heldn inp inn vdd 0 tn0 tn1 tn2 tn4 tn8 lp0 lp1 lp2 lp4 lp8 lcheld vcp vcn vcp1 vcp2 vcp4 vcp8 vcn1 vcn2 vcn4 vcn8 ota
xcmheld heldp heldn vref lcheld vdd 0 tn0 vcp cmfb notas=1
vinp inp 0 dc {vincm + peak} ac 0.5
vinn inn 0 dc {vincm - peak} ac -0.5
vheldp heldp 0 {1.0 - outpeak}
vheldn heldn 0 {1.0 + outpeak}
hnoise noiseout 0 poly(2) vheldp vheldn 0 0.5 -0.5

* the same OTA on a free node with its cmfb, inputs at vref, for the node's
* own output conductance and the operating point
xfree freep freen vref vref vdd 0 tn0 tn1 tn2 tn4 tn8 lp0 lp1 lp2 lp4 lp8 lcfree vcp vcn vcp1 vcp2 vcp4 vcp8 vcn1 vcn2 vcn4 vcn8 ota
xcmfree freep freen vref lcfree vdd 0 tn0 vcp cmfb notas=1
itest freep freen dc 0 ac 1u

.control
set num_threads=1
op
let supply = v(vdd)
set vsup = "$&supply"

* least vds - vdsat of each kind in the free OTA's active groups
let tail_mv = 1e4
let ncasc_mv = 1e4
let pcasc_mv = 1e4
let load_mv = 1e4
let pair_mv = 1e4
foreach group xbase_1 xbase_2 xbase_3 xbase_4 xbase_5 xbase_6 xbase_7 xbase_8 xbase_9 xbase_10 xbase_11 xbase_12 xbase_13 xbase_14 xbase_15 xbase_16 xtrim1_1 xtrim2_1 xtrim2_2 xtrim4_1 xtrim4_2 xtrim4_3 xtrim4_4
  let margin = 1e3*(@m.xheld.{$group}.xstack.xtail.msky130_fd_pr__nfet_01v8[vds] - @m.xheld.{$group}.xstack.xtail.msky130_fd_pr__nfet_01v8[vdsat])
  let tail_mv = min(tail_mv, margin)
  foreach side p n
    let margin = 1e3*(@m.xheld.{$group}.xstack.xncasc{$side}.msky130_fd_pr__nfet_01v8[vds] - @m.xheld.{$group}.xstack.xncasc{$side}.msky130_fd_pr__nfet_01v8[vdsat])
    let ncasc_mv = min(ncasc_mv, margin)
    let margin = 1e3*(@m.xheld.{$group}.xstack.xpair{$side}.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xheld.{$group}.xstack.xpair{$side}.msky130_fd_pr__nfet_01v8_lvt[vdsat])
    let pair_mv = min(pair_mv, margin)
    let margin = 1e3*(abs(@m.xheld.{$group}.xstack.xcasc{$side}.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xheld.{$group}.xstack.xcasc{$side}.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
    let pcasc_mv = min(pcasc_mv, margin)
    let margin = 1e3*(abs(@m.xheld.{$group}.xstack.xload{$side}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xheld.{$group}.xstack.xload{$side}.msky130_fd_pr__pfet_01v8[vdsat]))
    let load_mv = min(load_mv, margin)
  end
end
let tail_ua = 1e6*@m.xheld.xbase_1.xstack.xtail.msky130_fd_pr__nfet_01v8[id]
let free_cm = (v(freep) + v(freen))/2
let pair_drain = v(xheld.xbase_1.xstack.dn)
let centre = v(xheld.xbase_1.mid)
let vcn_level = v(vcn)
set tail_mv = "$&tail_mv"
set ncasc_mv = "$&ncasc_mv"
set pcasc_mv = "$&pcasc_mv"
set load_mv = "$&load_mv"
set pair_mv = "$&pair_mv"
set tail_ua = "$&tail_ua"
set free_cm = "$&free_cm"
set pair_drain = "$&pair_drain"
set vcn_level = "$&vcn_level"
set centre = "$&centre"

ac lin 1 1e3 1e3
let g = real(i(vheldp))
let g_out = -real(1u/(v(freep) - v(freen)))
let g_us = 1e6*g
let g_slice_us = g_us/23
let native_gain = g/g_out
set g_us = "$&g_us"
set g_slice_us = "$&g_slice_us"
set native_gain = "$&native_gain"

ac lin 1 10e6 10e6
let excess = -1e3*cph(i(vheldp))
set excess = "$&excess"

noise v(noiseout) vinp lin 2 1e6 1.001e6
setplot previous
let noise_pa = 1e12*onoise_spectrum[0]
set noise_pa = "$&noise_pa"

echo "g_us = $g_us"
echo "g_slice_us = $g_slice_us"
echo "native_gain = $native_gain"
echo "excess_mrad = $excess"
echo "noise_pa_rthz = $noise_pa"
echo "tail_ua = $tail_ua"
echo "tail_margin_mv = $tail_mv"
echo "pair_margin_mv = $pair_mv"
echo "ncasc_margin_mv = $ncasc_mv"
echo "pcasc_margin_mv = $pcasc_mv"
echo "load_margin_mv = $load_mv"
echo "node_cm_v = $free_cm"
echo "pair_drain_v = $pair_drain"
echo "vcn_v = $vcn_level"
echo "centre_v = $centre"

* operating-point table: least margin of tails, cascodes and loads at the ends
* of the trim range, beside code 7 above
let stack_c7 = min(min($tail_mv, $ncasc_mv), min($pcasc_mv, $load_mv))
set stack_margin = "$&stack_c7"
echo "stack_margin_mv_c7 = $&stack_c7"
foreach code 0 15
  foreach pin 0 1 2 3
    let level = (floor($code/2^$pin) - 2*floor($code/2^($pin+1)))*$vsup
    alter vtrim$pin dc = $&level
  end
  op
  if $code = 0
    set groups = ( xbase_1 xbase_2 xbase_3 xbase_4 xbase_5 xbase_6 xbase_7 xbase_8 xbase_9 xbase_10 xbase_11 xbase_12 xbase_13 xbase_14 xbase_15 xbase_16 )
  else
    set groups = ( xbase_1 xbase_2 xbase_3 xbase_4 xbase_5 xbase_6 xbase_7 xbase_8 xbase_9 xbase_10 xbase_11 xbase_12 xbase_13 xbase_14 xbase_15 xbase_16 xtrim1_1 xtrim2_1 xtrim2_2 xtrim4_1 xtrim4_2 xtrim4_3 xtrim4_4 xtrim8_1 xtrim8_2 xtrim8_3 xtrim8_4 xtrim8_5 xtrim8_6 xtrim8_7 xtrim8_8 )
  end
  let least = 1e4
  foreach group $groups
    let least = min(least, 1e3*(@m.xheld.{$group}.xstack.xtail.msky130_fd_pr__nfet_01v8[vds] - @m.xheld.{$group}.xstack.xtail.msky130_fd_pr__nfet_01v8[vdsat]))
    foreach side p n
      let least = min(least, 1e3*(@m.xheld.{$group}.xstack.xncasc{$side}.msky130_fd_pr__nfet_01v8[vds] - @m.xheld.{$group}.xstack.xncasc{$side}.msky130_fd_pr__nfet_01v8[vdsat]))
      let least = min(least, 1e3*(abs(@m.xheld.{$group}.xstack.xcasc{$side}.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xheld.{$group}.xstack.xcasc{$side}.msky130_fd_pr__pfet_01v8_lvt[vdsat])))
      let least = min(least, 1e3*(abs(@m.xheld.{$group}.xstack.xload{$side}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xheld.{$group}.xstack.xload{$side}.msky130_fd_pr__pfet_01v8[vdsat])))
    end
  end
  echo "stack_margin_mv_c$code = $&least"
  if least < $stack_margin
    set stack_margin = "$&least"
  end
end
echo "stack_margin_mv = $stack_margin"
.endc
.end
