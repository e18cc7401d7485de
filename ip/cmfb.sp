* Common-mode loop of one node: buffered resistive sense, error pair, load share line

.subckt cmfb outp outn vref lc vdd vss tn0 vcp notas=1
xsense outp outn vref mid fr vdd vss tn0 cmfb_sense
xerror mid fr esense lc vdd vss tn0 vcp cmfb_error notas={notas}
* the error current into the share master
xemiro lc esense vss vss sky130_fd_pr__nfet_01v8 w={2*notas} l=1 nf={max(floor(notas+0.5),1)} ad={0.58*notas} as={0.58*notas} pd={4*notas+0.58} ps={4*notas+0.58}
.ends cmfb

* Node 1's loop. Its cmfb serves six OTAs, but the node's common-mode capacitance
* is not six times node 2's, so with the whole error current on the master its
* loop crossed over at 45 to 67 MHz, where the share line's and the share
* devices' poles took its phase (37 deg at ff_cold). Here half of the mirror
* output takes the error current through a low-pass of about 2.7 MHz, so above
* that the loop gain halves, while the master's current, the loop's DC gain and
* the node's level stay as in the other cmfbs.
.subckt cmfb_n1 outp outn vref lc vdd vss tn0 vcp notas=6
xsense outp outn vref mid fr vdd vss tn0 cmfb_sense
xerror mid fr esense lc vdd vss tn0 vcp cmfb_error notas={notas}
* the mirror's output in two halves, in 2 um fingers as its diode
xemiro lc esense vss vss sky130_fd_pr__nfet_01v8 w={notas} l=1 nf={max(floor(notas/2+0.5),1)} ad={0.29*notas} as={0.29*notas} pd={2*notas+0.58} ps={2*notas+0.58}
xemirs lc hg vss vss sky130_fd_pr__nfet_01v8 w={notas} l=1 nf={max(floor(notas/2+0.5),1)} ad={0.29*notas} as={0.29*notas} pd={2*notas+0.58} ps={2*notas+0.58}
* the low-pass: one sense resistor's length (50.7 kOhm at tt) and six C2 units
* (1.12 pF), 58 ns; no current flows in the resistor, so the mirror's DC ratio
* stays that of the whole output
xrslow esense hg vss sky130_fd_pr__res_high_po w=0.35 l=50
xcslow1 hg vss sky130_fd_pr__cap_mim_m3_1 w=9.53 l=9.53
xcslow2 hg vss sky130_fd_pr__cap_mim_m3_1 w=9.53 l=9.53
xcslow3 hg vss sky130_fd_pr__cap_mim_m3_1 w=9.53 l=9.53
xcslow4 hg vss sky130_fd_pr__cap_mim_m3_1 w=9.53 l=9.53
xcslow5 hg vss sky130_fd_pr__cap_mim_m3_1 w=9.53 l=9.53
xcslow6 hg vss sky130_fd_pr__cap_mim_m3_1 w=9.53 l=9.53
.ends cmfb_n1

* The node's common mode at mid, and vref shifted alike at fr
.subckt cmfb_sense outp outn vref mid fr vdd vss tn0
* LVT followers, so no sense resistor hangs on the integrator node and the
* sinks keep 0.4 V at 1.0 V common mode
xfolp vdd outp fp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfoln vdd outn fn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinkp fp tn0 vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
xsinkn fn tn0 vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16

* sense, bypassed so the midpoint follows fast common-mode steps
xsensep fp mid vss sky130_fd_pr__res_high_po w=0.35 l=50
xsensen fn mid vss sky130_fd_pr__res_high_po w=0.35 l=50
xbypassp fp mid sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xbypassn fn mid sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* reference follower, matched to the node followers
xfolr vdd vref fr vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsinkr fr tn0 vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
.ends cmfb_sense

* Error pair, its tail, the mirror's diode and the share master on lc
.subckt cmfb_error mid fr esense lc vdd vss tn0 vcp notas=1
* Error pair at W/L 16, near weak inversion, for about three times the gm of a
* W/L 2 pair at the same current and gate area. Both drains sit on matched
* diodes: with the reference drain on vss its share ran 7% over the sense side's.
* One finger pair a unit of notas, as the cell draws it, since the models bin by finger width.
xerrm esense mid esrc vdd sky130_fd_pr__pfet_01v8_lvt w={8*notas} l=0.5 nf={2*max(floor(notas+0.5),1)} ad={2.32*notas} as={2.32*notas} pd={16*notas+1.16} ps={16*notas+1.16}
xerrr eref fr esrc vdd sky130_fd_pr__pfet_01v8_lvt w={8*notas} l=0.5 nf={2*max(floor(notas+0.5),1)} ad={2.32*notas} as={2.32*notas} pd={16*notas+1.16} ps={16*notas+1.16}
xetail esrc pbias vdd vdd sky130_fd_pr__pfet_01v8 w={4*notas} l=1 nf={max(floor(notas+0.5),1)} ad={1.16*notas} as={1.16*notas} pd={8*notas+0.58} ps={8*notas+0.58}

* PMOS bias for the error tail, two tail units of current for each OTA
xpbsink pbias tn0 vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
xpbdiode pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* the error current's diode, the reference side into its own diode
xemird esense esense vss vss sky130_fd_pr__nfet_01v8 w={2*notas} l=1 nf={max(floor(notas+0.5),1)} ad={0.58*notas} as={0.58*notas} pd={4*notas+0.58} ps={4*notas+0.58}
xerefd eref eref vss vss sky130_fd_pr__nfet_01v8 w={2*notas} l=1 nf={max(floor(notas+0.5),1)} ad={0.58*notas} as={0.58*notas} pd={4*notas+0.58} ps={4*notas+0.58}

* share master, one slice side of load for each OTA on the node, carrying the
* error current alone so the loop keeps its gain
xmaster mcas lc vdd vdd sky130_fd_pr__pfet_01v8 w={3*notas} l=0.5 nf={max(floor(notas+0.5),1)} ad={0.87*notas} as={0.87*notas} pd={6*notas+0.58} ps={6*notas+0.58}
xmcasc lc vcp mcas vdd sky130_fd_pr__pfet_01v8_lvt w={3*notas} l=0.5 nf={max(floor(notas+0.5),1)} ad={0.87*notas} as={0.87*notas} pd={6*notas+0.58} ps={6*notas+0.58}
.ends cmfb_error
