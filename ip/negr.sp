* Cross-coupled negative conductance, one unit for each OTA output on a node

.subckt negr outp outn vng vss
* cross pair, near weak inversion so its gm follows the trim-scaled tail current
* Its offset moves g_neg by about 0.9% at one sigma (ff_cold). W 1 L 1 keeps
* the unit at 3.5 fF of differential capacitance on the node. W 1.4 L 1.4
* would halve the offset term for twice the capacitance.
xcrossp outp outn src vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcrossn outn outp src vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Tail of two devices in series, a twelfth of the vng reference's W/L, which
* puts the ratio of negative to output conductance near 0.45 at typical. The
* cascoded OTAs leave too little output conductance for a width change alone:
* W 0.6 is the narrowest width whose long bin is sound at ss (W 0.42 to 0.55
* above L 8 has a negative Pclm), and L 20 the longest bin.
xtail1 src vng mid vss sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.17 as=0.17 pd=1.78 ps=1.78
xtail2 mid vng vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=16 ad=0.17 as=0.17 pd=1.78 ps=1.78
.ends negr
