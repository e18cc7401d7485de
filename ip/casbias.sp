* NMOS cascode line of the OTA slices: one pair source plus a fixed drop

.subckt casbias vcn vref tn0 vdd vss
* pair replica on vref, one slice side of current, so rs follows the pairs'
* sources over process and temperature
xpair vdd vref rs vss sky130_fd_pr__nfet_01v8_lvt w=2.4 l=1 ad=0.70 as=0.70 pd=5.38 ps=5.38
xsink1 rs tn0 vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
xsink2 rs tn0 vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16

* One slice side from a tn0 copy, mirrored down through the shift. The mirror
* is four fingers of W 4, so its output stays near saturation with vcn 0.12 V
* under vdd at ss_hot. A single W 4 ran in triode there, starved the copy to
* 78% of its current and left the pairs 38 mV at 1.05 V input common mode.
xrefsink pref tn0 vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
xrefdiode pref pref vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32
xsource vcn pref vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32

* The shift is the pairs' VDS. It is a res_high_po like the degeneration, so
* the drop follows the slice's I R and the pairs keep their margin at any corner.
* L 84 balances the pairs at ss_cold against the cascodes at tt.
xshift shift rs vss sky130_fd_pr__res_high_po w=0.35 l=84

* cascode copy, diode-connected
xcopy vcn vcn shift vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58

* bypass, about 0.5 pF
xbypass vcn vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15
.ends casbias
