* Common-mode loop of one node: buffered resistive sense, error pair, load share line

.subckt cmfb outp outn vref lc vdd vss tn0 vcp notas=1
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

* error current into the share master, the reference side into its own diode
xemird esense esense vss vss sky130_fd_pr__nfet_01v8 w={2*notas} l=1 nf={max(floor(notas+0.5),1)} ad={0.58*notas} as={0.58*notas} pd={4*notas+0.58} ps={4*notas+0.58}
xemiro lc esense vss vss sky130_fd_pr__nfet_01v8 w={2*notas} l=1 nf={max(floor(notas+0.5),1)} ad={0.58*notas} as={0.58*notas} pd={4*notas+0.58} ps={4*notas+0.58}
xerefd eref eref vss vss sky130_fd_pr__nfet_01v8 w={2*notas} l=1 nf={max(floor(notas+0.5),1)} ad={0.58*notas} as={0.58*notas} pd={4*notas+0.58} ps={4*notas+0.58}

* share master, one slice side of load for each OTA on the node, carrying
* the error current alone so the loop keeps its gain
xmaster mcas lc vdd vdd sky130_fd_pr__pfet_01v8 w={3*notas} l=0.5 nf={max(floor(notas+0.5),1)} ad={0.87*notas} as={0.87*notas} pd={6*notas+0.58} ps={6*notas+0.58}
xmcasc lc vcp mcas vdd sky130_fd_pr__pfet_01v8_lvt w={3*notas} l=0.5 nf={max(floor(notas+0.5),1)} ad={0.87*notas} as={0.87*notas} pd={6*notas+0.58} ps={6*notas+0.58}
.ends cmfb
