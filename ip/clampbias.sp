* Clamp bias: the vnf line that puts every clamp's knee at V_K = I_K R_K, which
* tracks the slices' linear range I / G_s

.subckt clampbias vnf vref tn0 vdd vss
* base, a copy of vref, so the replica's shift sink sees the drain voltage of
* the clamps' sinks
xbufin bufd vref bufs vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbufout base base bufs vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbufdiode bufd bufd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbufmirror base bufd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbuftail bufs tn0 vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
xbasesink base tn0 vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
xbasecap base vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* PMOS line, one tail unit of current
xpsink pgate tn0 vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
xpdiode pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* target: I_K through R_K puts it V_K above base
xtargetsource target pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtargetres target base vss sky130_fd_pr__res_high_po w=0.35 l=69

* Replica clamp, a quarter of a clamp device fed 1 uA, its gate shifted under
* base by a copy of R_f and its drain on base. The loop sets I_f so that its
* source, knee, sits at target: the replica then carries 1 uA with V_K across it.
xkneesource knee pgate vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=2 ad=0.24 as=0.24 pd=2.26 ps=2.26
xreplica base shifted knee vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xshift base shifted vss sky130_fd_pr__res_high_po w=0.35 l=100
xshiftsink shifted vnf vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* matched followers bring knee and target into the amplifier's input range
xfolknee vdd knee kneelow vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfolknees kneelow tn0 vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
xfoltarget vdd target targetlow vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfoltargets targetlow tn0 vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16

* loop amplifier: knee above target means the replica is short of shift, so vnf rises
xampin ampd kneelow amps vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xampref vnf targetlow amps vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xampdiode ampd ampd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xampmirror vnf ampd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xamptail amps tn0 vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16

* dominant pole of the loop
xvnfcap vnf vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends clampbias
