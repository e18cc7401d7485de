* One trim group of the OTA: slices unit slices in parallel, scaled in width
* A fractional slices (the weighted OTAs) keeps each device's W/L and lengthens it below its least width.

.subckt ota_group outp outn inp inn vdd vss tn lp vcp slices=1 loadshare=1

* input pair, gm/ID about 13 at 4.8 uA a side; L 1 um gives gm/gds near 95
xpairp outn inp sp vss sky130_fd_pr__nfet_01v8_lvt w={max(2.4*slices,0.42)} l={max(2.4*slices,0.42)/(2.4*slices)} ad={0.29*(max(2.4*slices,0.42))} as={0.29*(max(2.4*slices,0.42))} pd={2*(max(2.4*slices,0.42))+0.58} ps={2*(max(2.4*slices,0.42))+0.58}
xpairn outp inn sn vss sky130_fd_pr__nfet_01v8_lvt w={max(2.4*slices,0.42)} l={max(2.4*slices,0.42)/(2.4*slices)} ad={0.29*(max(2.4*slices,0.42))} as={0.29*(max(2.4*slices,0.42))} pd={2*(max(2.4*slices,0.42))+0.58} ps={2*(max(2.4*slices,0.42))+0.58}

* degeneration, gm R about 3 for a factor of 2.5; kept narrow because its
* substrate capacitance puts a phase lead on the slice (5 mrad at 0.69 um, 2.6 at 0.35)
xdegen sp sn vss sky130_fd_pr__res_high_po w={max(0.345*slices,0.35)} l={47.5*max(0.345*slices,0.35)/(0.345*slices)}

* split tails, vdsat about 0.12 V so they stay saturated at 0.95 V input common mode
xtailp sp tn vss vss sky130_fd_pr__nfet_01v8 w={max(4*slices,0.42)} l={2*max(4*slices,0.42)/(4*slices)} ad={0.29*(max(4*slices,0.42))} as={0.29*(max(4*slices,0.42))} pd={2*(max(4*slices,0.42))+0.58} ps={2*(max(4*slices,0.42))+0.58}
xtailn sn tn vss vss sky130_fd_pr__nfet_01v8 w={max(4*slices,0.42)} l={2*max(4*slices,0.42)/(4*slices)} ad={0.29*(max(4*slices,0.42))} as={0.29*(max(4*slices,0.42))} pd={2*(max(4*slices,0.42))+0.58} ps={2*(max(4*slices,0.42))+0.58}

* fixed loads, cascoded so the pair sets the output conductance; loadshare below 1
* leaves the rest of the group's current to the common-mode share. LVT cascodes
* keep the loads above vdsat with vcp near 0.85 V from the bias
xloadp cp lp vdd vdd sky130_fd_pr__pfet_01v8 w={max(3*slices*loadshare,0.42)} l={0.5*max(3*slices*loadshare,0.42)/(3*slices*loadshare)} ad={0.29*(max(3*slices*loadshare,0.42))} as={0.29*(max(3*slices*loadshare,0.42))} pd={2*(max(3*slices*loadshare,0.42))+0.58} ps={2*(max(3*slices*loadshare,0.42))+0.58}
xloadn cn lp vdd vdd sky130_fd_pr__pfet_01v8 w={max(3*slices*loadshare,0.42)} l={0.5*max(3*slices*loadshare,0.42)/(3*slices*loadshare)} ad={0.29*(max(3*slices*loadshare,0.42))} as={0.29*(max(3*slices*loadshare,0.42))} pd={2*(max(3*slices*loadshare,0.42))+0.58} ps={2*(max(3*slices*loadshare,0.42))+0.58}
xcascp outn vcp cp vdd sky130_fd_pr__pfet_01v8_lvt w={max(3*slices,0.42)} l={0.5*max(3*slices,0.42)/(3*slices)} ad={0.29*(max(3*slices,0.42))} as={0.29*(max(3*slices,0.42))} pd={2*(max(3*slices,0.42))+0.58} ps={2*(max(3*slices,0.42))+0.58}
xcascn outp vcp cn vdd sky130_fd_pr__pfet_01v8_lvt w={max(3*slices,0.42)} l={0.5*max(3*slices,0.42)/(3*slices)} ad={0.29*(max(3*slices,0.42))} as={0.29*(max(3*slices,0.42))} pd={2*(max(3*slices,0.42))+0.58} ps={2*(max(3*slices,0.42))+0.58}
.ends ota_group

* Common-mode share of the loads: the part of a node's load current that its cmfb steers
.subckt ota_cmshare outp outn vdd lc vcp slices=1
xsharep cp lc vdd vdd sky130_fd_pr__pfet_01v8 w={max(3*slices,0.42)} l={0.5*max(3*slices,0.42)/(3*slices)} ad={0.29*(max(3*slices,0.42))} as={0.29*(max(3*slices,0.42))} pd={2*(max(3*slices,0.42))+0.58} ps={2*(max(3*slices,0.42))+0.58}
xsharen cn lc vdd vdd sky130_fd_pr__pfet_01v8 w={max(3*slices,0.42)} l={0.5*max(3*slices,0.42)/(3*slices)} ad={0.29*(max(3*slices,0.42))} as={0.29*(max(3*slices,0.42))} pd={2*(max(3*slices,0.42))+0.58} ps={2*(max(3*slices,0.42))+0.58}
xcascp outn vcp cp vdd sky130_fd_pr__pfet_01v8_lvt w={max(3*slices,0.42)} l={0.5*max(3*slices,0.42)/(3*slices)} ad={0.29*(max(3*slices,0.42))} as={0.29*(max(3*slices,0.42))} pd={2*(max(3*slices,0.42))+0.58} ps={2*(max(3*slices,0.42))+0.58}
xcascn outp vcp cn vdd sky130_fd_pr__pfet_01v8_lvt w={max(3*slices,0.42)} l={0.5*max(3*slices,0.42)/(3*slices)} ad={0.29*(max(3*slices,0.42))} as={0.29*(max(3*slices,0.42))} pd={2*(max(3*slices,0.42))+0.58} ps={2*(max(3*slices,0.42))+0.58}
.ends ota_cmshare
