* Bias generator: reference current, G loop, cascode line, trim and negr line
.include ota_group.sp

* G-loop amplifier, a symmetrical OTA whose output runs from 0.15 V to vdd - 0.2 V
.subckt bias_gamp out inp inn vdd vss nbias
* split tails, half the nbias diode current each
xtailp sp nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtailn sn nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* about 70 kOhm, halves the pair's transconductance
xdegen sp sn vss sky130_fd_pr__res_high_po w=0.35 l=75

* LVT pair in weak inversion, so the tails keep 0.1 V at ss_cold with the
* replica outputs near 0.85 V
xinp dp inp sp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinn dn inn sn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Mirrors, L 2 for output resistance. They are LVT because a regular diode's
* VSG at ss_cold and 1.7 V left the pair's drains 0.18 V above its sources:
* 30 mV more on replican put the pair in triode, and the loop fell into the
* start-up follower's state under 1.4 uA of load on tn0.
xdiodep dp dp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdioden dn dn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xturn dc dn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiodec dc dc vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Output mirrors are 1:4, so the amplifier slews the 30 to 45 pF on tn0 at
* about 9 uA after power-up.
xsource1 out dp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsource2 out dp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsource3 out dp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsource4 out dp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink1 out dc vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink2 out dc vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink3 out dc vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink4 out dc vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends bias_gamp

* Reference-loop amplifier, the same symmetrical OTA with 1:1 outputs
.subckt bias_refamp out inp inn vdd vss nbias
xtailp sp nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtailn sn nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* About 460 kOhm cuts the transconductance sevenfold, which brings the loop's
* crossover to 2 MHz, half the frequency of the R_D, R_B stack's pole.
xdegen sp sn vss sky130_fd_pr__res_high_po w=0.35 l=500

xinp dp inp sp vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinn dn inn sn vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdiodep dp dp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdioden dn dn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsource out dp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xturn dc dn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiodec dc dc vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink out dc vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends bias_refamp

* One trim line: follows tn0 when on, held at vss when off
.subckt bias_trim vdd vss on tn0 line
xinvp onb on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvn onb on vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* transmission gate, settles the 12 pF of tn8 in about 0.1 us
xpassn line on tn0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpassp line onb tn0 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpull line onb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends bias_trim

* The three loops are cut at port pairs (pmirrordrive and pmirror, tn0drive and
* tn0, replicaloaddrive and replicaload) so a testbench can insert its probes.
* The cell bias below joins each pair.
.subckt bias_core vdd vss vref trim0 trim1 trim2 trim3 tn0 tn1 tn2 tn4 tn8 vcp vng
+ pmirrordrive pmirror tn0drive replicaloaddrive replicaload

* reference loop, holds dmid at vref
xrefamp pmirrordrive dmid vref vdd vss nbias bias_refamp

* pass unit, VSG about 1.3 V so pmirror stays inside the amplifier's range;
* L 4 for matching with the injection units
xpass passdrain pmirror vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpasscas dtop pcascode passdrain vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Mirror cascode line: a copy of the pass cascode at the same current density
* over an LVT device in triode. Its W/L (1 / 2.2) holds the pass and injection
* units 80 to 120 mV above vdsat, which leaves the cascodes their share of the
* 0.6 V below dtop at 1.7 V.
xpcassink pcascode nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpcastriode pcasmid pcascode vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpcascopy pcascode pcascode pcasmid vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.5 ad=0.73 as=0.73 pd=5.58 ps=5.58

* R_D, four units of about 5.03 kOhm split about dmid. Their length sets G: a
* real slice reads 12.5 uS at tt, since the small-signal G is 1% above the
* chord that the loop holds at 150 mV.
xrd1 dtop drd1 vss sky130_fd_pr__res_high_po w=1 l=12.55
xrd2 drd1 dmid vss sky130_fd_pr__res_high_po w=1 l=12.55
xrd3 dmid drd3 vss sky130_fd_pr__res_high_po w=1 l=12.55
xrd4 drd3 dbottom vss sky130_fd_pr__res_high_po w=1 l=12.55

* R_B, about 124 kOhm for V_D of 150 mV and I_R of 7.4 uA
xrb dbottom vss vss sky130_fd_pr__res_high_po w=1 l=381

* amplifier bias line, about 2 uA
xnbiascopy nbias pmirror vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnbiasdiode nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Start-up: the kick pulls pmirror low until nbias rises. The pull-up is two
* L 7.5 devices in series for about 0.7 uA, because the W 0.42 bin above
* L 8 has a negative Pclm at ss and stops the simulator.
xstartpull1 startmid vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=7.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xstartpull2 start vss startmid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=7.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xstartsense start nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstartkick pmirror start vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Replica, eight slices with V_D across their inputs. Its own W 3 L 0.5 loads
* are held off, because their mismatch would move G by about 1.6% at one
* sigma. The long loads below bring that to about 0.4%.
xreplica replicap replican dtop dbottom vdd vss tn0 vdd vcp ota_group slices=8
xloadn replican replicaload vdd vdd sky130_fd_pr__pfet_01v8 w=96 l=2 ad=27.84 as=27.84 pd=192.58 ps=192.58
xloadp replicap replicaload vdd vdd sky130_fd_pr__pfet_01v8 w=96 l=2 ad=27.84 as=27.84 pd=192.58 ps=192.58

* injection, four pass units into the strong side, so the loop holds the side
* currents 2 I_R apart and G_s = 1 / (4 R_D)
xinject1 injectdrain pmirror vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xinject2 injectdrain pmirror vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xinject3 injectdrain pmirror vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xinject4 injectdrain pmirror vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xinjectcas replican pcascode injectdrain vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58

* sense, about 40 kOhm a side: the differential pole stays above 1 MHz and
* 3 mV of amplifier offset moves G by 0.1%
xsensen replican sense vss sky130_fd_pr__res_high_po w=1 l=120
xsensep replicap sense vss sky130_fd_pr__res_high_po w=1 l=120

* level shift, 2 uA in about 80 kOhm, so the replica outputs sit near 1.0 V
xshiftsource followgate pmirror vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xshift followgate sense vss sky130_fd_pr__res_high_po w=1 l=255

* replica load line, a wide LVT follower for a low VGS
xfollow vdd followgate replicaloaddrive vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xfollowsink replicaloaddrive nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bypass, about 1 pF a side, makes the common-mode loop act as a diode above 1 MHz
xbypassn replican replicaload sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xbypassp replicap replicaload sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* Equal bleeders on both replica outputs. With the tails off they give the
* injection a path through the sense resistors, so the G loop cannot rest
* at tn0 = 0 with no differential input.
xbleedn replican nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbleedp replicap nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* G loop
xgamp tn0drive replican replicap vdd vss nbias bias_gamp

* At power-up the injection drives the replica outputs to vdd, outside the
* amplifier's input range. This follower then lifts tn0 until the tails take
* over. Running, it sits 0.3 V below threshold.
xtn0start vdd replican tn0 vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Cascode line. A copy of the OTA cascode hangs from a divider tap, so the
* OTA cascodes' sources sit near the tap: 0.86 vdd less one slice side of
* current times the divider's 23 kOhm. Both vdsats of the stack grow with that
* current, which the G loop sets against a poly resistor, so the stack's
* headroom stays split between the loads and the cascodes at every corner.
xcassink vcp tn0 vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
* the OTA cascode's own size, so its VSG and body effect follow the OTA's
xcascode vcp vcp caslevel vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* about 27 and 166 kOhm, 8.5 uA in the bottom leg at tt
xcastop vdd caslevel vss sky130_fd_pr__res_high_po w=1 l=82
xcasbottom caslevel vss vss sky130_fd_pr__res_high_po w=1 l=511

* trim lines
xtrim1 vdd vss trim0 tn0 tn1 bias_trim
xtrim2 vdd vss trim1 tn0 tn2 bias_trim
xtrim4 vdd vss trim2 tn0 tn4 bias_trim
xtrim8 vdd vss trim3 tn0 tn8 bias_trim

* negr line: 17 + code units of about 0.17 uA, W kept above the narrow bin.
* At the lower tn0 of the two-finger tails L 9.2 gave 7% more current, so the
* units are L 9.6.
xnegunit1 negsum tn0 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=9.6 nf=2 ad=0.35 as=0.35 pd=3.56 ps=3.56
xnegunit2 negsum tn0 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=9.6 nf=2 ad=0.35 as=0.35 pd=3.56 ps=3.56
xnegunit3 negsum tn0 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=9.6 nf=2 ad=0.35 as=0.35 pd=3.56 ps=3.56
xnegunit4 negsum tn0 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=9.6 nf=2 ad=0.35 as=0.35 pd=3.56 ps=3.56
xnegunit5 negsum tn0 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=9.6 nf=2 ad=0.35 as=0.35 pd=3.56 ps=3.56
xnegunit6 negsum tn0 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=9.6 nf=2 ad=0.35 as=0.35 pd=3.56 ps=3.56
xnegunit7 negsum tn0 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=9.6 nf=2 ad=0.35 as=0.35 pd=3.56 ps=3.56
xnegunit8 negsum tn0 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=9.6 nf=2 ad=0.35 as=0.35 pd=3.56 ps=3.56
xnegunit9 negsum tn0 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=9.6 nf=2 ad=0.35 as=0.35 pd=3.56 ps=3.56
xnegunit10 negsum tn0 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=9.6 nf=2 ad=0.35 as=0.35 pd=3.56 ps=3.56
xnegunit11 negsum tn0 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=9.6 nf=2 ad=0.35 as=0.35 pd=3.56 ps=3.56
xnegunit12 negsum tn0 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=9.6 nf=2 ad=0.35 as=0.35 pd=3.56 ps=3.56
xnegunit13 negsum tn0 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=9.6 nf=2 ad=0.35 as=0.35 pd=3.56 ps=3.56
xnegunit14 negsum tn0 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=9.6 nf=2 ad=0.35 as=0.35 pd=3.56 ps=3.56
xnegunit15 negsum tn0 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=9.6 nf=2 ad=0.35 as=0.35 pd=3.56 ps=3.56
xnegunit16 negsum tn0 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=9.6 nf=2 ad=0.35 as=0.35 pd=3.56 ps=3.56
xnegunit17 negsum tn0 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=9.6 nf=2 ad=0.35 as=0.35 pd=3.56 ps=3.56
xnegunit18 negsum tn1 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=9.6 nf=2 ad=0.35 as=0.35 pd=3.56 ps=3.56
xnegunit19 negsum tn2 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=9.6 nf=2 ad=0.35 as=0.35 pd=3.56 ps=3.56
xnegunit20 negsum tn2 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=9.6 nf=2 ad=0.35 as=0.35 pd=3.56 ps=3.56
xnegunit21 negsum tn4 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=9.6 nf=2 ad=0.35 as=0.35 pd=3.56 ps=3.56
xnegunit22 negsum tn4 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=9.6 nf=2 ad=0.35 as=0.35 pd=3.56 ps=3.56
xnegunit23 negsum tn4 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=9.6 nf=2 ad=0.35 as=0.35 pd=3.56 ps=3.56
xnegunit24 negsum tn4 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=9.6 nf=2 ad=0.35 as=0.35 pd=3.56 ps=3.56
xnegunit25 negsum tn8 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=9.6 nf=2 ad=0.35 as=0.35 pd=3.56 ps=3.56
xnegunit26 negsum tn8 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=9.6 nf=2 ad=0.35 as=0.35 pd=3.56 ps=3.56
xnegunit27 negsum tn8 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=9.6 nf=2 ad=0.35 as=0.35 pd=3.56 ps=3.56
xnegunit28 negsum tn8 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=9.6 nf=2 ad=0.35 as=0.35 pd=3.56 ps=3.56
xnegunit29 negsum tn8 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=9.6 nf=2 ad=0.35 as=0.35 pd=3.56 ps=3.56
xnegunit30 negsum tn8 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=9.6 nf=2 ad=0.35 as=0.35 pd=3.56 ps=3.56
xnegunit31 negsum tn8 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=9.6 nf=2 ad=0.35 as=0.35 pd=3.56 ps=3.56
xnegunit32 negsum tn8 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=9.6 nf=2 ad=0.35 as=0.35 pd=3.56 ps=3.56

* 8:1 mirror into the vng diode, about 0.5 uA at code 7
* Units of W 1 L 16 run at gm/ID near 4, so the ratio holds to under 1% at one
* sigma. The diode side drops up to 1.4 V (ss_cold, code 15), which still
* leaves the summing units 0.2 V above vdsat.
xnegmirror1 negsum negsum vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnegmirror2 negsum negsum vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnegmirror3 negsum negsum vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnegmirror4 negsum negsum vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnegmirror5 negsum negsum vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnegmirror6 negsum negsum vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnegmirror7 negsum negsum vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnegmirror8 negsum negsum vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnegcopy vng negsum vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58

* vng diode, three units of W 1 L 20, which put the negr ratio near 0.5 at tt
* The line carries about 1.3 pF of tail gates; three units keep its time
* constant short enough that test entry disturbs it only briefly.
xvngdiode1 vng vng vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvngdiode2 vng vng vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvngdiode3 vng vng vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends bias_core

.subckt bias vdd vss vref trim0 trim1 trim2 trim3 tn0 tn1 tn2 tn4 tn8 vcp vng
xcore vdd vss vref trim0 trim1 trim2 trim3 tn0 tn1 tn2 tn4 tn8 vcp vng
+ pmirror pmirror tn0 replicaload replicaload bias_core
.ends bias
