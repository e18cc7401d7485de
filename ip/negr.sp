* Cross-coupled negative conductance, one unit for each OTA output on a node

.subckt negr outp outn vng vss
* cross pair, weak inversion so its gm follows the trim-scaled tail current
xcrossp outp outn src vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcrossn outn outp src vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tail, a copy of the vng reference device
xtail src vng vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=4 ad=0.38 as=0.38 pd=3.18 ps=3.18
.ends negr
