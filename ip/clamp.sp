* Soft differential clamp of one integrator node, its knee V_K set by the clamp bias

.subckt clamp outp outn vnf vdd vss
* level shifts: each clamp gate sits I_f R_f under the opposite output. The sinks'
* noise reaches the node through R_f, so they run long at a low gm/ID.
xshiftp outp hp vss sky130_fd_pr__res_high_po w=0.35 l=100
xshiftn outn hn vss sky130_fd_pr__res_high_po w=0.35 l=100
xsinkp hp vnf vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsinkn hn vnf vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Shift return: a third sink on vnf into a PMOS diode, copied into each output,
* gives back the I_f that the shifts take. Left to the common-mode loop, that
* current set the one-OTA nodes about 10 mV low at tt and 25 mV at ss_cold.
xretsink rd vnf vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xretdiode rd rd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xretp outp rd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xretn outn rd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* clamp pair, conducts once one output rises V_K above the other, about 4 uA
* at the knee; the n-well on vdd raises the threshold above V_K at every corner
xclampp outn hn outp vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xclampn outp hp outn vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
.ends clamp
