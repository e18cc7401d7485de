* bias generator: loop margins and bias-line figures at trim code 7
.param vdd=1.8
.include ../ip/bias.sp
.include ../ip/ota.sp
.include ../ip/casbias.sp
.include ../ip/loadbias.sp

* supplies, reference and trim code 7
vsupply vdd 0 {vdd}
vbiassupply vddbias vdd 0
vrefsource vrefsource 0 1.0
rref vrefsource vref 1k
vtrim0 trim0 0 {vdd}
vtrim1 trim1 0 {vdd}
vtrim2 trim2 0 {vdd}
vtrim3 trim3 0 0

* generator with its loops cut; each Tian probe is 0 V and 0 A at DC
xb vddbias 0 vref trim0 trim1 trim2 trim3 tn0 tn1 tn2 tn4 tn8 vcp vng
+ pmirrordrive pmirror tn0drive replicaloaddrive replicaload bias_core
vprobepmirror pmirror pmirrordrive dc 0 ac 0
iprobepmirror 0 pmirror dc 0 ac 0
vprobetn0 tn0 tn0drive dc 0 ac 0
iprobetn0 0 tn0 dc 0 ac 0
vprobereplicaload replicaload replicaloaddrive dc 0 ac 0
iprobereplicaload 0 replicaload dc 0 ac 0

* three real OTAs, inputs and outputs held at 1.0 V
xota1 out1p out1n in1p in1n vdd vss1 tn0 tn1 tn2 tn4 tn8 lineon lineon lineon lineon vdd vdd vcp vcn vcp1 vcp2 vcp4 vcp8 vcn1 vcn2 vcn4 vcn8 ota
xota2 out2p out2n incm incm vdd 0 tn0 tn1 tn2 tn4 tn8 lineon lineon lineon lineon vdd vdd vcp vcn vcp1 vcp2 vcp4 vcp8 vcn1 vcn2 vcn4 vcn8 ota
xota3 out3p out3n incm incm vdd 0 tn0 tn1 tn2 tn4 tn8 lineon lineon lineon lineon vdd vdd vcp vcn vcp1 vcp2 vcp4 vcp8 vcn1 vcn2 vcn4 vcn8 ota
vin1p in1p 0 dc 1.0 ac 0
vin1n in1n 0 dc 1.0 ac 0
vincm incm 0 1.0
vss1 vss1 0 0
vout1p out1p 0 1.0
vout1n out1n 0 1.0
vout2p out2p 0 1.0
vout2n out2n 0 1.0
vout3p out3p 0 1.0
vout3n out3n 0 1.0

* load line of the active groups, a cascoded diode on a tail copy as in the
* filter's load bias; the off group's loads and the common-mode shares sit at vdd
xlinetail lineon tn0 0 0 sky130_fd_pr__nfet_01v8 w=32 l=2 nf=2 ad=9.28 as=9.28 pd=65.16 ps=65.16
xlinecasc lineon vcp linemid vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58
xlineload linemid lineon linesource vdd sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xlinedegen vdd linesource 0 sky130_fd_pr__res_high_po w=1.4 l=7

* one negr tail, its drain held where the cross pair's sources sit
xnegtail negsource vng 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
vnegsource negsource 0 0.5

* cascode line of the OTAs
xcasbias vcn vref tn0 vdd 0 casbias
xcasswitch vdd 0 trim0 trim1 trim2 trim3 vcp vcn vcp1 vcp2 vcp4 vcp8 vcn1 vcn2 vcn4 vcn8 casswitch

* MIM standing for the rest of the filter: the other eleven OTAs, the cmfb
* and load-bias references and the negr tails, at the gate capacitance the
* lines see at tt (46 fF a tail, 2.5 fF a cascode, 22 fF a negr tail)
xresttn0 tn0 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xresttn1 tn1 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xresttn2 tn2 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xresttn4 tn4 0 sky130_fd_pr__cap_mim_m3_1 w=45.1 l=45.1
xresttn8 tn8 0 sky130_fd_pr__cap_mim_m3_1 w=64 l=64
xrestvcp vcp 0 sky130_fd_pr__cap_mim_m3_1 w=38.6 l=38.6
xrestvng vng 0 sky130_fd_pr__cap_mim_m3_1 w=14.7 l=14.7

.control
set num_threads=1
op
let i_ref_ua = 1e6*@m.xb.xpass.msky130_fd_pr__pfet_01v8[id]
let tail_ua = 1e6*i(vss1)/46
let idd_ua = -1e6*i(vbiassupply)
let vng_ua = -1e6*i(vnegsource)

* least VSD - vdsat of the fixed loads in the active groups; the shares are off
let vcp_margin_mv = 1e4
foreach ota xota1 xota2 xota3
  foreach group xbase_1 xbase_2 xbase_3 xbase_4 xbase_5 xbase_6 xbase_7 xbase_8 xbase_9 xbase_10 xbase_11 xbase_12 xbase_13 xbase_14 xbase_15 xbase_16 xtrim1_1 xtrim2_1 xtrim2_2 xtrim4_1 xtrim4_2 xtrim4_3 xtrim4_4
    foreach side p n
      let margin = 1e3*(v({$ota}.{$group}.xstack.ls{$side}) - v({$ota}.{$group}.xstack.c{$side}) - @m.{$ota}.{$group}.xstack.xload{$side}.msky130_fd_pr__pfet_01v8[vdsat])
      if margin < vcp_margin_mv
        let vcp_margin_mv = margin
      end
    end
  end
end
set i_ref_ua = "$&i_ref_ua"
set tail_ua = "$&tail_ua"
set idd_ua = "$&idd_ua"
set vng_ua = "$&vng_ua"
set vcp_margin_mv = "$&vcp_margin_mv"

* G of one slice, from the 23 slices of one OTA at 1 kHz
alter vin1p acmag=0.5
alter vin1n acmag=0.5
alter vin1n acphase=180
ac lin 1 1k 1k
let g_slice_us = 1e6*real(i(vout1p))/23
set g_slice_us = "$&g_slice_us"
alter vin1p acmag=0
alter vin1n acmag=0

* Tian's method at each cut: a voltage run, then a current run
set pm_deg = 360
foreach line pmirror tn0 replicaload
  alter vprobe{$line} acmag=1
  ac dec 20 10 1g
  let tv = -v({$line}drive)/v({$line})
  set voltageplot = $curplot
  alter vprobe{$line} acmag=0
  alter iprobe{$line} acmag=1
  ac dec 20 10 1g
  let is = i(vprobe{$line})
  let ti = is/(1 - is)
  alter iprobe{$line} acmag=0
  let tv = {$voltageplot}.tv
  let loopgain = (tv*ti - 1)/(tv + ti + 2)
  let gainmag = mag(loopgain)
  let phasedeg = 180/pi*cph(loopgain)
  let hertz = real(frequency)

* first fall through unity, interpolated; no crossing leaves a margin of 0
  let crossing = 0
  let phasecross = -180
  let k = 0
  while k < length(gainmag) - 1
    if gainmag[k] >= 1
      if gainmag[k+1] < 1
        let share = (1 - gainmag[k])/(gainmag[k+1] - gainmag[k])
        let crossing = hertz[k] + share*(hertz[k+1] - hertz[k])
        let phasecross = phasedeg[k] + share*(phasedeg[k+1] - phasedeg[k])
        break
      end
    end
    let k = k + 1
  end
  let margin = 180 + phasecross
  let lowgain = gainmag[0]
  echo "loop at $line: crossover $&crossing Hz, margin $&margin deg, gain at 10 Hz $&lowgain"
  let previous = $pm_deg
  if margin < previous
    set pm_deg = "$&margin"
  end
end

echo "pm_deg = $pm_deg"
echo "g_slice_us = $g_slice_us"
echo "i_ref_ua = $i_ref_ua"
echo "tail_ua = $tail_ua"
echo "vcp_margin_mv = $vcp_margin_mv"
echo "vng_ua = $vng_ua"
echo "idd_ua = $idd_ua"
.endc
.end
