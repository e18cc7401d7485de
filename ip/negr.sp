* Cross-coupled negative conductance, one unit for each OTA output on a node

.subckt negr outp outn vng vss
* cross pair, weak inversion so its gm follows the trim-scaled tail current
xcrossp outp outn src vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcrossn outn outp src vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tail, the vng reference device made 13% wider, which puts the ratio of
* negative to output conductance near 0.85 at typical
xtail src vng vss vss sky130_fd_pr__nfet_01v8 w=1.13 l=4 ad=0.33 as=0.33 pd=2.84 ps=2.84
.ends negr
