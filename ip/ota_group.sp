* One unit slice of the OTA, or slices of them merged one finger each (alpha3 OTA, bias replica)
* A fractional slices (the weighted OTAs) keeps each device's W/L and lengthens it below its least width.

.subckt ota_slice outp outn inp inn vdd vss tn lp vcp vcn slices=1 loadshare=1 rlength=1
xstack outp outn inp inn vdd vss tn lp vcp vcn sp sn mid ota_stack slices={slices} loadshare={loadshare}

xdegen sp sn mid vss degen1 slices={slices} rlength={rlength}
.ends ota_slice

* The slice's transistors, without its degeneration
.subckt ota_stack outp outn inp inn vdd vss tn lp vcp vcn sp sn mid slices=1 loadshare=1

* input pair, gm/ID about 13 at 5.8 uA a side
xpairp dn inp sp vss sky130_fd_pr__nfet_01v8_lvt w={max(2.4*slices,0.42)} l={1*max(2.4*slices,0.42)/(2.4*slices)} nf={max(floor(slices+0.5),1)} ad={0.29*max(2.4*slices,0.42)} as={0.29*max(2.4*slices,0.42)} pd={2*max(2.4*slices,0.42)+0.58} ps={2*max(2.4*slices,0.42)+0.58}
xpairn dp inn sn vss sky130_fd_pr__nfet_01v8_lvt w={max(2.4*slices,0.42)} l={1*max(2.4*slices,0.42)/(2.4*slices)} nf={max(floor(slices+0.5),1)} ad={0.29*max(2.4*slices,0.42)} as={0.29*max(2.4*slices,0.42)} pd={2*max(2.4*slices,0.42)+0.58} ps={2*max(2.4*slices,0.42)+0.58}

* Gate caps from each input to the other side's source cancel the lag of the
* pair's gate capacitance into the degeneration and its gate-drain feedthrough.
* They are LVT gates at the pair's own overdrive and length, so both terms follow
* Cox and the resistor together (within 0.5 mrad over the corners, where MIM caps
* spread by 5 mrad). About a quarter of the pair's gate area at the 19 um
* degeneration; below one slice the area scales with the pair's lengthened gate.
xcrossp sp inn sp vss sky130_fd_pr__nfet_01v8_lvt w={max(0.624*slices,0.42)} l={0.26*max(2.4*slices,0.42)*max(2.4*slices,0.42)/(2.4*slices)/max(0.624*slices,0.42)} nf={max(floor(slices+0.5),1)} ad={0.29*max(0.624*slices,0.42)} as={0.29*max(0.624*slices,0.42)} pd={2*max(0.624*slices,0.42)+0.58} ps={2*max(0.624*slices,0.42)+0.58}
xcrossn sn inp sn vss sky130_fd_pr__nfet_01v8_lvt w={max(0.624*slices,0.42)} l={0.26*max(2.4*slices,0.42)*max(2.4*slices,0.42)/(2.4*slices)/max(0.624*slices,0.42)} nf={max(floor(slices+0.5),1)} ad={0.29*max(0.624*slices,0.42)} as={0.29*max(0.624*slices,0.42)} pd={2*max(0.624*slices,0.42)+0.58} ps={2*max(0.624*slices,0.42)+0.58}

* NMOS cascodes give the node its native gain. A regular device at L 0.15 is
* the fastest the headroom allows, since their pole is the one lag in the slice
* that no gate cap tracks.
xncascp outn vcn dn vss sky130_fd_pr__nfet_01v8 w={max(1.5*slices,0.42)} l={0.15*max(1.5*slices,0.42)/(1.5*slices)} nf={max(floor(slices+0.5),1)} ad={0.29*max(1.5*slices,0.42)} as={0.29*max(1.5*slices,0.42)} pd={2*max(1.5*slices,0.42)+0.58} ps={2*max(1.5*slices,0.42)+0.58}
xncascn outp vcn dp vss sky130_fd_pr__nfet_01v8 w={max(1.5*slices,0.42)} l={0.15*max(1.5*slices,0.42)/(1.5*slices)} nf={max(floor(slices+0.5),1)} ad={0.29*max(1.5*slices,0.42)} as={0.29*max(1.5*slices,0.42)} pd={2*max(1.5*slices,0.42)+0.58} ps={2*max(1.5*slices,0.42)+0.58}


* Centre-fed tail, whose noise stays common-mode. Two fingers of W 8 L 2 put
* vdsat near 125 mV at ss_hot, so the tail keeps 60 mV at 0.95 V input common
* mode. Every device that mirrors a tail line is doubled the same way.
xtail mid tn vss vss sky130_fd_pr__nfet_01v8 w={2*max(8*slices,0.42)} l={2*max(8*slices,0.42)/(8*slices)} nf={2*max(floor(slices+0.5),1)} ad={0.58*max(8*slices,0.42)} as={0.58*max(8*slices,0.42)} pd={4*max(8*slices,0.42)+1.16*max(floor(slices+0.5),1)} ps={4*max(8*slices,0.42)+1.16*max(floor(slices+0.5),1)}

* Fixed loads at L 1 (gm/ID near 7.5 against 9.8 at L 0.5) with about 35 mV
* across res_high_po in their sources, for less noise current on the node.
* loadshare below 1 leaves the rest of the group's current to the common-mode share.
xldegp vdd lsp vss sky130_fd_pr__res_high_po w={max(0.35*slices*loadshare,0.35)} l={7*max(0.35*slices*loadshare,0.35)/(0.35*slices*loadshare)}
xldegn vdd lsn vss sky130_fd_pr__res_high_po w={max(0.35*slices*loadshare,0.35)} l={7*max(0.35*slices*loadshare,0.35)/(0.35*slices*loadshare)}
xloadp cp lp lsp vdd sky130_fd_pr__pfet_01v8 w={max(3*slices*loadshare,0.42)} l={1*max(3*slices*loadshare,0.42)/(3*slices*loadshare)} nf={max(floor(slices*loadshare+0.5),1)} ad={0.29*max(3*slices*loadshare,0.42)} as={0.29*max(3*slices*loadshare,0.42)} pd={2*max(3*slices*loadshare,0.42)+0.58} ps={2*max(3*slices*loadshare,0.42)+0.58}
xloadn cn lp lsn vdd sky130_fd_pr__pfet_01v8 w={max(3*slices*loadshare,0.42)} l={1*max(3*slices*loadshare,0.42)/(3*slices*loadshare)} nf={max(floor(slices*loadshare+0.5),1)} ad={0.29*max(3*slices*loadshare,0.42)} as={0.29*max(3*slices*loadshare,0.42)} pd={2*max(3*slices*loadshare,0.42)+0.58} ps={2*max(3*slices*loadshare,0.42)+0.58}

* LVT cascodes at W 8, wider than the bias generator's W 5 copy, so their
* sources sit 20 to 35 mV lower and the degenerated loads keep their headroom
* at ss_cold and 1.7 V. Every MOS of a slice is one finger of the slice's width
* (the tail two), as the cell draws it, because the kit's models are binned by
* finger width.
xcascp outn vcp cp vdd sky130_fd_pr__pfet_01v8_lvt w={max(8*slices,0.42)} l={0.5*max(8*slices,0.42)/(8*slices)} nf={max(floor(slices+0.5),1)} ad={0.29*max(8*slices,0.42)} as={0.29*max(8*slices,0.42)} pd={2*max(8*slices,0.42)+0.58} ps={2*max(8*slices,0.42)+0.58}
xcascn outp vcp cn vdd sky130_fd_pr__pfet_01v8_lvt w={max(8*slices,0.42)} l={0.5*max(8*slices,0.42)/(8*slices)} nf={max(floor(slices+0.5),1)} ad={0.29*max(8*slices,0.42)} as={0.29*max(8*slices,0.42)} pd={2*max(8*slices,0.42)+0.58} ps={2*max(8*slices,0.42)+0.58}
.ends ota_stack

* Common-mode share of the loads: the part of a node's load current that its cmfb steers
.subckt ota_cmshare outp outn vdd lc vcp slices=1
xsharep cp lc vdd vdd sky130_fd_pr__pfet_01v8 w={max(3*slices,0.42)} l={0.5*max(3*slices,0.42)/(3*slices)} nf={max(floor(slices+0.5),1)} ad={0.29*max(3*slices,0.42)} as={0.29*max(3*slices,0.42)} pd={2*max(3*slices,0.42)+0.58} ps={2*max(3*slices,0.42)+0.58}
xsharen cn lc vdd vdd sky130_fd_pr__pfet_01v8 w={max(3*slices,0.42)} l={0.5*max(3*slices,0.42)/(3*slices)} nf={max(floor(slices+0.5),1)} ad={0.29*max(3*slices,0.42)} as={0.29*max(3*slices,0.42)} pd={2*max(3*slices,0.42)+0.58} ps={2*max(3*slices,0.42)+0.58}
xcascp outn vcp cp vdd sky130_fd_pr__pfet_01v8_lvt w={max(3*slices,0.42)} l={0.5*max(3*slices,0.42)/(3*slices)} nf={max(floor(slices+0.5),1)} ad={0.29*max(3*slices,0.42)} as={0.29*max(3*slices,0.42)} pd={2*max(3*slices,0.42)+0.58} ps={2*max(3*slices,0.42)+0.58}
xcascn outp vcp cn vdd sky130_fd_pr__pfet_01v8_lvt w={max(3*slices,0.42)} l={0.5*max(3*slices,0.42)/(3*slices)} nf={max(floor(slices+0.5),1)} ad={0.29*max(3*slices,0.42)} as={0.29*max(3*slices,0.42)} pd={2*max(3*slices,0.42)+0.58} ps={2*max(3*slices,0.42)+0.58}
.ends ota_cmshare

* The bias generator's G replica: a slice without a cascode line. Its cascode
* gates sit on vdd, so the pair's drains follow the replica outputs (0.86 to
* 1.05 V), which moves its G by well under the trim's step.
* It is written as eight separate slices, as the OTA is, so that its
* degeneration strips are the OTA's and follow them over the corners.
.subckt ota_group outp outn inp inn vdd vss tn lp vcp slices=8
xslice_1 outp outn inp inn vdd vss tn lp vcp vdd ota_slice slices={slices/8} rlength=0.945
xslice_2 outp outn inp inn vdd vss tn lp vcp vdd ota_slice slices={slices/8} rlength=0.945
xslice_3 outp outn inp inn vdd vss tn lp vcp vdd ota_slice slices={slices/8} rlength=0.945
xslice_4 outp outn inp inn vdd vss tn lp vcp vdd ota_slice slices={slices/8} rlength=0.945
xslice_5 outp outn inp inn vdd vss tn lp vcp vdd ota_slice slices={slices/8} rlength=0.945
xslice_6 outp outn inp inn vdd vss tn lp vcp vdd ota_slice slices={slices/8} rlength=0.945
xslice_7 outp outn inp inn vdd vss tn lp vcp vdd ota_slice slices={slices/8} rlength=0.945
xslice_8 outp outn inp inn vdd vss tn lp vcp vdd ota_slice slices={slices/8} rlength=0.945
.ends ota_group

* Degeneration, two halves about the tail node. At the G that the bias loop
* holds the length sets the tail, 11.6 uA a slice, and the slice's THD follows
* that current rather than the pair's gm/ID. At 17.2 um (9.6 uA) THD missed its row.
* Kept narrow because its substrate capacitance puts a phase lead on the slice.
* A slice written alone passes rlength 0.945: at the 0.35 um least width the
* kit's narrow-width term reads 5.5% above the wide group's share (20.14 against
* 19.08 kOhm at tt), and the shorter strip keeps the tail current and G.
.subckt degen1 sp sn mid vss slices=1 rlength=1
xdegenp sp mid vss sky130_fd_pr__res_high_po w={max(0.345*slices,0.35)} l={rlength*19*max(0.345*slices,0.35)/(0.345*slices)}
xdegenn sn mid vss sky130_fd_pr__res_high_po w={max(0.345*slices,0.35)} l={rlength*19*max(0.345*slices,0.35)/(0.345*slices)}
.ends degen1

* Degeneration of whole slices for the merged OTA, as a bank of one-slice
* strips: a group's wide strip reads 1.5 to 1.8% off its slices over the
* corners, since the kit's width offset does not scale with the width.
.subckt degen2 sp sn mid vss scale=1
xhalf1 sp sn mid vss degen1 slices={scale} rlength=0.945
xhalf2 sp sn mid vss degen1 slices={scale} rlength=0.945
.ends degen2

.subckt degen4 sp sn mid vss scale=1
xhalf1 sp sn mid vss degen2 scale={scale}
xhalf2 sp sn mid vss degen2 scale={scale}
.ends degen4

.subckt degen8 sp sn mid vss scale=1
xhalf1 sp sn mid vss degen4 scale={scale}
xhalf2 sp sn mid vss degen4 scale={scale}
.ends degen8

.subckt degen16 sp sn mid vss scale=1
xhalf1 sp sn mid vss degen8 scale={scale}
xhalf2 sp sn mid vss degen8 scale={scale}
.ends degen16
