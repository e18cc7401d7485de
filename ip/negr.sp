* Cross-coupled negative conductance, one unit for each OTA output on a node

.subckt negr outp outn vng vss
* cross pair, near weak inversion so its gm follows the trim-scaled tail current
* Its offset moves g_neg by about 0.9% at one sigma (ff_cold). W 1 L 1 keeps
* the unit at 3.5 fF of differential capacitance on the node. W 1.4 L 1.4
* would halve the offset term for twice the capacitance.
xcrossp outp outn src vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcrossn outn outp src vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tail, one vng diode unit made 14% wider for a g_neg of 3.07 uS at tt, code 7
* L 20 puts it in strong inversion (gm/ID near 6), so its mismatch against the
* diode is under 1% of its current. It keeps 0.1 V above vdsat at ss_hot and
* code 15.
xtail src vng vss vss sky130_fd_pr__nfet_01v8 w=1.14 l=20 ad=0.33 as=0.33 pd=2.86 ps=2.86
.ends negr
