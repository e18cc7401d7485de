* Test-mode network of node 4: line steering, kick, boost and slicer

* One tail-type line: passed to the active side, the other side held at vss.
* The pass gates charge about 2.4 pF of tail gates in about 10 ns.
.subckt testsw_tail line normal tested vdd vss on onb
xnormaln normal onb line vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnormalp normal on line vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnormaloff normal on vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtestn tested on line vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtestp tested onb line vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtestoff tested onb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends testsw_tail

* One PMOS gate line: passed to the active side, the other side held at vdd
.subckt testsw_load line normal tested vdd vss on onb
xnormaln normal onb line vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnormalp normal on line vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnormaloff normal onb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtestn tested on line vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtestp tested onb line vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtestoff tested on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends testsw_load

* One PMOS cascode line of the test OTA: passed in test mode, held at vdd otherwise
.subckt testsw_cascp line tested vdd vss on onb
xtestp tested onb line vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtestn tested on line vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtestoff tested on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends testsw_cascp

.subckt testsw vdd vss test tn0 tn1 tn2 tn4 tn8 lp0 lp1 lp2 lp4 lp8 vng v4p v4n v5p v5n
+ ntn0 ntn1 ntn2 ntn4 ntn8 nlp0 nlp1 nlp2 nlp4 nlp8 nvng
+ ttn0 ttn1 ttn2 ttn4 ttn8 tlp0 tlp1 tlp2 tlp4 tlp8 tvng osc vcn nvcn tvcn lc nlc tlc vcp tvcp
+ vcp1 vcp2 vcp4 vcp8 vcn1 vcn2 vcn4 vcn8 nvcn1 nvcn2 nvcn4 nvcn8 tvcn1 tvcn2 tvcn4 tvcn8 tvcp1 tvcp2 tvcp4 tvcp8

* mode inverters
xtestbp testb test vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtestbn testb test vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtestip testi testb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtestin testi testb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* line steering
xtn0 tn0 ntn0 ttn0 vdd vss testi testb testsw_tail
xtn1 tn1 ntn1 ttn1 vdd vss testi testb testsw_tail
xtn2 tn2 ntn2 ttn2 vdd vss testi testb testsw_tail
xtn4 tn4 ntn4 ttn4 vdd vss testi testb testsw_tail
xtn8 tn8 ntn8 ttn8 vdd vss testi testb testsw_tail
xvng vng nvng tvng vdd vss testi testb testsw_tail
xlp0 lp0 nlp0 tlp0 vdd vss testi testb testsw_load
xlp1 lp1 nlp1 tlp1 vdd vss testi testb testsw_load
xlp2 lp2 nlp2 tlp2 vdd vss testi testb testsw_load
xlp4 lp4 nlp4 tlp4 vdd vss testi testb testsw_load
xlp8 lp8 nlp8 tlp8 vdd vss testi testb testsw_load

* common-mode share of the node-4 OTAs
* The cmfb's line lc4 reaches only the active OTA's share. The idle OTA has no
* tail to take its share's current, so its share is held at vdd, or it would push
* node 4's loop to the end of its range.
xlc lc nlc tlc vdd vss testi testb testsw_load

* NMOS cascode lines of the node-4 OTAs
* The idle OTA's cascodes are held at vss. Left on, they would tie the idle
* pair's drains to node 4, and its gate caps would couple the idle inputs into
* node 4 (about 30 fF, 6 mrad on nodes 4 and 5).
xvcnnormp nvcn testi vcn vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvcnnormn nvcn testb vcn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvcnnormoff nvcn testi vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvcnp tvcn testb vcn vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvcnn tvcn testi vcn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvcnoff tvcn testb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* test OTA's PMOS cascode line
* Held at vdd in normal mode. On the live vcp line the idle cascodes stay
* inverted above their floating sources, and that channel capacitance on node 4
* moved by about 0.7% of C4 between tt and ss_hot.
xvcpp tvcp testb vcp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvcpn tvcp testi vcp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvcpoff tvcp testi vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* cascode lines of the trim groups, steered as the base lines above
xvcn1 vcn1 nvcn1 tvcn1 vdd vss testi testb testsw_tail
xvcn2 vcn2 nvcn2 tvcn2 vdd vss testi testb testsw_tail
xvcn4 vcn4 nvcn4 tvcn4 vdd vss testi testb testsw_tail
xvcn8 vcn8 nvcn8 tvcn8 vdd vss testi testb testsw_tail
xvcp1 vcp1 tvcp1 vdd vss testi testb testsw_cascp
xvcp2 vcp2 tvcp2 vdd vss testi testb testsw_cascp
xvcp4 vcp4 tvcp4 vdd vss testi testb testsw_cascp
xvcp8 vcp8 tvcp8 vdd vss testi testb testsw_cascp

* kick delay
* The 0.42/1 PMOS on tlp0 takes the 0.1 pF delay capacitor to the inverter
* threshold in about 0.2 us. The kick then lands after the lines and the
* common-mode loops have settled from the swap.
xdelayp kdelay tlp0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdelayn kdelay testb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdelayc kdelay vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xkick1p kickn kdelay vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkick1n kickn kdelay vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xkick2p kickp kickn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xkick2n kickp kickn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* kick capacitors
* Only the v4p side steps, by about 38 mV differential, most of the settled
* swing. Both capacitors sit at vss in normal mode, so supply ripple cannot
* reach node 4 differentially. They add 0.16 pF to the differential
* capacitance of node 4 in both modes (0.20 pF with the boost and loss
* devices, 0.22 pF in test mode), which the drawn C4 must give back.
xkickcp v4p kickp sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5
xkickcn v4n vss sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5

* boost pair, 2 tail units
* LVT near weak inversion (gm/ID about 23 at 4.8 uA a side), so its tanh is as
* narrow as a pair gets, and its common source stays near 0.45 V above the tails.
xboostp v4p v4n bsrc vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
xboostn v4n v4p bsrc vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
xboostt1 bsrc ttn0 vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
xboostt2 bsrc ttn0 vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16

* loss doublet, 4.75 tail units a pair
* Each pair is diode-connected with a 16:1 width ratio, which offsets its
* halves by kT/q ln 16. The loss is weak at small swing, so the boost pair
* grows the oscillation quickly, and it rises steeply near 50 mV, where it
* takes over. The amplitude then follows kT/q and the current and width
* ratios only. Each 10% more loss current takes about 12 mV off the swing.
xlossap v4p v4p lsrca vss sky130_fd_pr__nfet_01v8_lvt w=28 l=0.35 ad=8.12 as=8.12 pd=56.58 ps=56.58
xlossan v4n v4n lsrca vss sky130_fd_pr__nfet_01v8_lvt w=1.75 l=0.35 ad=0.51 as=0.51 pd=4.08 ps=4.08
xlossat1 lsrca ttn0 vss vss sky130_fd_pr__nfet_01v8 w=19 l=2 nf=2 ad=5.51 as=5.51 pd=39.16 ps=39.16
xlossat2 lsrca ttn0 vss vss sky130_fd_pr__nfet_01v8 w=19 l=2 nf=2 ad=5.51 as=5.51 pd=39.16 ps=39.16
xlossbp v4p v4p lsrcb vss sky130_fd_pr__nfet_01v8_lvt w=1.75 l=0.35 ad=0.51 as=0.51 pd=4.08 ps=4.08
xlossbn v4n v4n lsrcb vss sky130_fd_pr__nfet_01v8_lvt w=28 l=0.35 ad=8.12 as=8.12 pd=56.58 ps=56.58
xlossbt1 lsrcb ttn0 vss vss sky130_fd_pr__nfet_01v8 w=19 l=2 nf=2 ad=5.51 as=5.51 pd=39.16 ps=39.16
xlossbt2 lsrcb ttn0 vss vss sky130_fd_pr__nfet_01v8 w=19 l=2 nf=2 ad=5.51 as=5.51 pd=39.16 ps=39.16

* supply for boost and loss, 5.75 load units a side
* Each side is the slice's degenerated load at 5.75 slices (W 17.25, L 1, source
* resistor 2.0125 by 7 um), so it tracks the 5.75 tail units of sink per side
* over the corners. These come on with the test OTA's loads through tlp0, as the
* tails come on through ttn0, so the node-4 currents stay balanced while the
* lines switch.
xsupplyrp vdd supplysp vss sky130_fd_pr__res_high_po w=2.0125 l=7
xsupplyrn vdd supplysn vss sky130_fd_pr__res_high_po w=2.0125 l=7
xsupplyp v4p tlp0 supplysp vdd sky130_fd_pr__pfet_01v8 w=17.25 l=1 nf=6 ad=5.00 as=5.00 pd=35.08 ps=35.08
xsupplyn v4n tlp0 supplysn vdd sky130_fd_pr__pfet_01v8 w=17.25 l=1 nf=6 ad=5.00 as=5.00 pd=35.08 ps=35.08

* slicer input stage
* A small pair keeps node 5 light, and the two stages square node 5 from
* about 2 mV of swing upward.
* The LVT mirror keeps the pair's drains clear of its sources at 1.7 V.
xslicep sa v5p scom vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xslicen so v5n scom vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xslicet scom ttn0 vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
xslicemd sa sa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xslicemo so sa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* slicer second stage, matched to the mirror so s2 sits mid-rail at balance
xslice2p s2 so vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xslice2n s2 ttn0 vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16

* slicer off state
xsliceoffo so testi vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsliceoff2 s2 testb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output buffer
xout1p s3 s2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xout1n s3 s2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout2p osc s3 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xout2n osc s3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends testsw
