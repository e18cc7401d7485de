* Fixed load lines of every OTA: a replica half slice, and the trim switches

.subckt loadbias vdd vss vref tn0 vcp trim0 trim1 trim2 trim3 lp0 lp1 lp2 lp4 lp8
* centre-node copy: one slice side through a pair device and a degeneration
* half on vref, over one slice tail; the gate branch below brings the other side
xfollow vdd vref rs vss sky130_fd_pr__nfet_01v8_lvt w=2.4 l=1 ad=0.70 as=0.70 pd=5.38 ps=5.38
xhalf rs centre vss sky130_fd_pr__res_high_po w=0.345 l=19
xcentail centre tn0 vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16

* hold gate: one slice side from a tn0 copy into a diode on the centre copy
xgatesink pref tn0 vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
xgatediode pref pref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgatesource hold pref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgatecopy hold hold centre vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Replica, four slice sides: tail on tn0 into a cascoded diode load. The hold
* device is four gate copies, so the tail's drain sits on the centre copy and
* the tail runs at the slices' own drain voltage.
xtail drain tn0 vss vss sky130_fd_pr__nfet_01v8 w=32 l=2 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xhold lp0 hold drain vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xcasc lp0 vcp mid vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
xload mid lp0 src vdd sky130_fd_pr__pfet_01v8 w=12 l=1 nf=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
xdegen vdd src vss sky130_fd_pr__res_high_po w=1.4 l=7

* trim switches
xsw1 vdd vss trim0 lp0 lp1 loadswitch
xsw2 vdd vss trim1 lp0 lp2 loadswitch
xsw4 vdd vss trim2 lp0 lp4 loadswitch
xsw8 vdd vss trim3 lp0 lp8 loadswitch
.ends loadbias

* One load line: follows the master when on, pulled to vdd (loads off) when off
.subckt loadswitch vdd vss on master line
xinvp onb on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvn onb on vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xpassn line on master vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpassp line onb master vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpull line on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends loadswitch

* Cascode lines of the trim groups: each follows vcp or vcn while its group is on
* and holds that group's cascodes off at the rail while it is off
.subckt casswitch vdd vss trim0 trim1 trim2 trim3 vcp vcn vcp1 vcp2 vcp4 vcp8 vcn1 vcn2 vcn4 vcn8
xvcp1 vdd vss trim0 vcp vcp1 loadswitch
xvcp2 vdd vss trim1 vcp vcp2 loadswitch
xvcp4 vdd vss trim2 vcp vcp4 loadswitch
xvcp8 vdd vss trim3 vcp vcp8 loadswitch
xvcn1 vdd vss trim0 vcn vcn1 bias_trim
xvcn2 vdd vss trim1 vcn vcn2 bias_trim
xvcn4 vdd vss trim2 vcn vcn4 bias_trim
xvcn8 vdd vss trim3 vcn vcn8 bias_trim
.ends casswitch
