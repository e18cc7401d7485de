* One trim group of the OTA: slices unit slices in parallel, scaled in width
* A fractional slices (the weighted OTAs) keeps each device's W/L and lengthens it below its least width.

.subckt ota_slice outp outn inp inn vdd vss tn lp vcp vcn slices=1 loadshare=1

* input pair, gm/ID about 13 at 4.8 uA a side
xpairp dn inp sp vss sky130_fd_pr__nfet_01v8_lvt w={max(2.4*slices,0.42)} l={1*max(2.4*slices,0.42)/(2.4*slices)} ad={0.29*max(2.4*slices,0.42)} as={0.29*max(2.4*slices,0.42)} pd={2*max(2.4*slices,0.42)+0.58} ps={2*max(2.4*slices,0.42)+0.58}
xpairn dp inn sn vss sky130_fd_pr__nfet_01v8_lvt w={max(2.4*slices,0.42)} l={1*max(2.4*slices,0.42)/(2.4*slices)} ad={0.29*max(2.4*slices,0.42)} as={0.29*max(2.4*slices,0.42)} pd={2*max(2.4*slices,0.42)+0.58} ps={2*max(2.4*slices,0.42)+0.58}

* NMOS cascodes give the node its native gain. L 0.35, the least for LVT, keeps
* their gate small, since their pole sets most of the OTA's excess phase
xncascp outn vcn dn vss sky130_fd_pr__nfet_01v8_lvt w={max(1.5*slices,0.42)} l={0.35*max(1.5*slices,0.42)/(1.5*slices)} ad={0.29*max(1.5*slices,0.42)} as={0.29*max(1.5*slices,0.42)} pd={2*max(1.5*slices,0.42)+0.58} ps={2*max(1.5*slices,0.42)+0.58}
xncascn outp vcn dp vss sky130_fd_pr__nfet_01v8_lvt w={max(1.5*slices,0.42)} l={0.35*max(1.5*slices,0.42)/(1.5*slices)} ad={0.29*max(1.5*slices,0.42)} as={0.29*max(1.5*slices,0.42)} pd={2*max(1.5*slices,0.42)+0.58} ps={2*max(1.5*slices,0.42)+0.58}

* degeneration, two halves about the tail node, gm R about 3 for a factor of 2.5;
* kept narrow because its substrate capacitance puts a phase lead on the slice
xdegenp sp mid vss sky130_fd_pr__res_high_po w={max(0.345*slices,0.35)} l={19*max(0.345*slices,0.35)/(0.345*slices)}
xdegenn sn mid vss sky130_fd_pr__res_high_po w={max(0.345*slices,0.35)} l={19*max(0.345*slices,0.35)/(0.345*slices)}

* Cross caps from each input to the other pair's drain cancel the pair's
* gate-drain feedthrough. They end on the cascodes' low-impedance sources, so
* the driving node sees only capacitance. The 1 um least size makes the 1 and
* 2 slice groups a little overcompensated.
xneutp inp dp sky130_fd_pr__cap_mim_m3_1 w={max(0.6*sqrt(slices),1)} l={max(0.6*sqrt(slices),1)}
xneutn inn dn sky130_fd_pr__cap_mim_m3_1 w={max(0.6*sqrt(slices),1)} l={max(0.6*sqrt(slices),1)}

* Source capacitor across the degeneration. Its zero cancels the lag of the
* pair's gate capacitance into the degenerated sources, which the split tails'
* drain junctions used to cancel. A cap from input to output would put a
* negative conductance of C / tau on the driving node instead.
xsourcecap sp sn sky130_fd_pr__cap_mim_m3_1 w={max(1.78*sqrt(slices),1)} l={max(1.78*sqrt(slices),1)}

* centre-fed tail, whose noise stays common-mode
xtail mid tn vss vss sky130_fd_pr__nfet_01v8 w={max(8*slices,0.42)} l={2*max(8*slices,0.42)/(8*slices)} ad={0.29*max(8*slices,0.42)} as={0.29*max(8*slices,0.42)} pd={2*max(8*slices,0.42)+0.58} ps={2*max(8*slices,0.42)+0.58}

* Fixed loads at L 1 (gm/ID near 7.5 against 9.8 at L 0.5) with about 35 mV
* across res_high_po in their sources, for less noise current on the node.
* loadshare below 1 leaves the rest of the group's current to the common-mode share.
xldegp vdd lsp vss sky130_fd_pr__res_high_po w={max(0.35*slices*loadshare,0.35)} l={7*max(0.35*slices*loadshare,0.35)/(0.35*slices*loadshare)}
xldegn vdd lsn vss sky130_fd_pr__res_high_po w={max(0.35*slices*loadshare,0.35)} l={7*max(0.35*slices*loadshare,0.35)/(0.35*slices*loadshare)}
xloadp cp lp lsp vdd sky130_fd_pr__pfet_01v8 w={max(3*slices*loadshare,0.42)} l={1*max(3*slices*loadshare,0.42)/(3*slices*loadshare)} ad={0.29*max(3*slices*loadshare,0.42)} as={0.29*max(3*slices*loadshare,0.42)} pd={2*max(3*slices*loadshare,0.42)+0.58} ps={2*max(3*slices*loadshare,0.42)+0.58}
xloadn cn lp lsn vdd sky130_fd_pr__pfet_01v8 w={max(3*slices*loadshare,0.42)} l={1*max(3*slices*loadshare,0.42)/(3*slices*loadshare)} ad={0.29*max(3*slices*loadshare,0.42)} as={0.29*max(3*slices*loadshare,0.42)} pd={2*max(3*slices*loadshare,0.42)+0.58} ps={2*max(3*slices*loadshare,0.42)+0.58}

* LVT cascodes at W 8, wider than the bias generator's W 3 copy, so their
* sources sit about 50 mV lower and the degenerated loads keep their headroom
* at ss_cold and 1.7 V
xcascp outn vcp cp vdd sky130_fd_pr__pfet_01v8_lvt w={max(8*slices,0.42)} l={0.5*max(8*slices,0.42)/(8*slices)} ad={0.29*max(8*slices,0.42)} as={0.29*max(8*slices,0.42)} pd={2*max(8*slices,0.42)+0.58} ps={2*max(8*slices,0.42)+0.58}
xcascn outp vcp cn vdd sky130_fd_pr__pfet_01v8_lvt w={max(8*slices,0.42)} l={0.5*max(8*slices,0.42)/(8*slices)} ad={0.29*max(8*slices,0.42)} as={0.29*max(8*slices,0.42)} pd={2*max(8*slices,0.42)+0.58} ps={2*max(8*slices,0.42)+0.58}
.ends ota_slice

* Common-mode share of the loads: the part of a node's load current that its cmfb steers
.subckt ota_cmshare outp outn vdd lc vcp slices=1
xsharep cp lc vdd vdd sky130_fd_pr__pfet_01v8 w={max(3*slices,0.42)} l={0.5*max(3*slices,0.42)/(3*slices)} ad={0.29*max(3*slices,0.42)} as={0.29*max(3*slices,0.42)} pd={2*max(3*slices,0.42)+0.58} ps={2*max(3*slices,0.42)+0.58}
xsharen cn lc vdd vdd sky130_fd_pr__pfet_01v8 w={max(3*slices,0.42)} l={0.5*max(3*slices,0.42)/(3*slices)} ad={0.29*max(3*slices,0.42)} as={0.29*max(3*slices,0.42)} pd={2*max(3*slices,0.42)+0.58} ps={2*max(3*slices,0.42)+0.58}
xcascp outn vcp cp vdd sky130_fd_pr__pfet_01v8_lvt w={max(3*slices,0.42)} l={0.5*max(3*slices,0.42)/(3*slices)} ad={0.29*max(3*slices,0.42)} as={0.29*max(3*slices,0.42)} pd={2*max(3*slices,0.42)+0.58} ps={2*max(3*slices,0.42)+0.58}
xcascn outp vcp cn vdd sky130_fd_pr__pfet_01v8_lvt w={max(3*slices,0.42)} l={0.5*max(3*slices,0.42)/(3*slices)} ad={0.29*max(3*slices,0.42)} as={0.29*max(3*slices,0.42)} pd={2*max(3*slices,0.42)+0.58} ps={2*max(3*slices,0.42)+0.58}
.ends ota_cmshare

* The bias generator's G replica: a slice without a cascode line. Its cascode
* gates sit on vdd, so the pair's drains follow the replica outputs (0.86 to
* 1.05 V), which moves its G by well under the trim's step.
.subckt ota_group outp outn inp inn vdd vss tn lp vcp slices=1
xslice outp outn inp inn vdd vss tn lp vcp vdd ota_slice slices={slices}
.ends ota_group
