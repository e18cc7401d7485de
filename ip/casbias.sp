* NMOS cascode line of the OTA slices: a pair source plus a threshold step

.subckt casbias vcn vref tn0 vdd vss
* pair replica on vref at one slice side of current, so rs follows the pairs'
* sources over process and temperature
xpair vdd vref rs vss sky130_fd_pr__nfet_01v8_lvt w=2.4 l=1 ad=0.70 as=0.70 pd=5.38 ps=5.38
xsink1 rs tn0 vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16

* The step from rs to base is the pairs' VDS: a regular diode up from rs and
* an LVT follower down. The threshold difference is its fixed part and the
* diode's overdrive the part that grows with the slices' current, so the step
* rises 0.34 to 0.43 V from ss, -20 C to ff, 85 C. A res_high_po drop of
* I R here doubled with the tail current over the corners and put the cascodes
* 75 mV into triode at ff, 85 C, 1.9 V.
* half a side into the diode, taken out again at rs
xliftsink liftref tn0 vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xliftdiode liftref liftref vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
xliftsource lift liftref vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
xrssink rs tn0 vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* W 0.5 L 1: dense, so its overdrive follows the pairs' (step 0.87 V)
xliftreg lift lift rs vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
* eight fingers of W 20, near weak inversion: the width sets the step's level,
* balancing the pairs against the cascodes at ss, 85 C, 1.7 V (63 and 82 mV)
xfol vdd lift base vss sky130_fd_pr__nfet_01v8_lvt w=160 l=1 nf=8 ad=46.4 as=46.4 pd=324.64 ps=324.64
* two sides out of base: the follower keeps a side whatever the copy takes
xbasesink base tn0 vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32

* One side from a tn0 copy into the cascode copy. vcn sits 0.13 V under vdd
* at ss, 85 C, 1.7 V, so the mirror is eight fingers of W 8 at L 1, near weak
* inversion with vdsat under 80 mV. At W 16 L 2 it ran in triode at every hot
* corner at 1.7 V and starved the copy by up to 25%.
xrefsink pref tn0 vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
xrefdiode pref pref vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=1 nf=8 ad=18.56 as=18.56 pd=132.64 ps=132.64
xsource vcn pref vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=1 nf=8 ad=18.56 as=18.56 pd=132.64 ps=132.64

* cascode copy, diode-connected, the slices' cascode at a side's current
xcopy vcn vcn base vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58

* bypass, about 0.5 pF
xbypass vcn vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15
.ends casbias
