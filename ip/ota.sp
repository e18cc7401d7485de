* Unit OTA: 16 base slices and trim groups of 1, 2, 4 and 8
.include ota_group.sp

.subckt ota outp outn inp inn vdd vss tn0 tn1 tn2 tn4 tn8 lp0 lp1 lp2 lp4 lp8 lc vcp vcn vcp1 vcp2 vcp4 vcp8 vcn1 vcn2 vcn4 vcn8 scale=1
* Every slice is its own instance, so its sources, centre, drains and load
* sources are nets of that slice alone, as the cell draws them. A net shared by
* a group would carry the group's wiring on every pair's sources, a phase lead.

* base group, which gives 5 slices of its load current to the common-mode share,
* a fifth of the load at code 7
xbase_1 outp outn inp inn vdd vss tn0 lp0 vcp vcn ota_slice slices={scale} rlength=0.945 loadshare=0.6875
xbase_2 outp outn inp inn vdd vss tn0 lp0 vcp vcn ota_slice slices={scale} rlength=0.945 loadshare=0.6875
xbase_3 outp outn inp inn vdd vss tn0 lp0 vcp vcn ota_slice slices={scale} rlength=0.945 loadshare=0.6875
xbase_4 outp outn inp inn vdd vss tn0 lp0 vcp vcn ota_slice slices={scale} rlength=0.945 loadshare=0.6875
xbase_5 outp outn inp inn vdd vss tn0 lp0 vcp vcn ota_slice slices={scale} rlength=0.945 loadshare=0.6875
xbase_6 outp outn inp inn vdd vss tn0 lp0 vcp vcn ota_slice slices={scale} rlength=0.945 loadshare=0.6875
xbase_7 outp outn inp inn vdd vss tn0 lp0 vcp vcn ota_slice slices={scale} rlength=0.945 loadshare=0.6875
xbase_8 outp outn inp inn vdd vss tn0 lp0 vcp vcn ota_slice slices={scale} rlength=0.945 loadshare=0.6875
xbase_9 outp outn inp inn vdd vss tn0 lp0 vcp vcn ota_slice slices={scale} rlength=0.945 loadshare=0.6875
xbase_10 outp outn inp inn vdd vss tn0 lp0 vcp vcn ota_slice slices={scale} rlength=0.945 loadshare=0.6875
xbase_11 outp outn inp inn vdd vss tn0 lp0 vcp vcn ota_slice slices={scale} rlength=0.945 loadshare=0.6875
xbase_12 outp outn inp inn vdd vss tn0 lp0 vcp vcn ota_slice slices={scale} rlength=0.945 loadshare=0.6875
xbase_13 outp outn inp inn vdd vss tn0 lp0 vcp vcn ota_slice slices={scale} rlength=0.945 loadshare=0.6875
xbase_14 outp outn inp inn vdd vss tn0 lp0 vcp vcn ota_slice slices={scale} rlength=0.945 loadshare=0.6875
xbase_15 outp outn inp inn vdd vss tn0 lp0 vcp vcn ota_slice slices={scale} rlength=0.945 loadshare=0.6875
xbase_16 outp outn inp inn vdd vss tn0 lp0 vcp vcn ota_slice slices={scale} rlength=0.945 loadshare=0.6875
xshare outp outn vdd lc vcp ota_cmshare slices={5*scale}

* Trim groups. Each takes its own cascode lines, which the trim holds at the
* rails while the group is off. On the live lines the off slices' cascodes
* stayed weakly on above floating sources and drains, and their leakage put a
* capacitance and a conductance on the output that moved with temperature and
* process and fell with frequency.

* trim group 1
xtrim1_1 outp outn inp inn vdd vss tn1 lp1 vcp1 vcn1 ota_slice slices={scale} rlength=0.945

* trim group 2
xtrim2_1 outp outn inp inn vdd vss tn2 lp2 vcp2 vcn2 ota_slice slices={scale} rlength=0.945
xtrim2_2 outp outn inp inn vdd vss tn2 lp2 vcp2 vcn2 ota_slice slices={scale} rlength=0.945

* trim group 4
xtrim4_1 outp outn inp inn vdd vss tn4 lp4 vcp4 vcn4 ota_slice slices={scale} rlength=0.945
xtrim4_2 outp outn inp inn vdd vss tn4 lp4 vcp4 vcn4 ota_slice slices={scale} rlength=0.945
xtrim4_3 outp outn inp inn vdd vss tn4 lp4 vcp4 vcn4 ota_slice slices={scale} rlength=0.945
xtrim4_4 outp outn inp inn vdd vss tn4 lp4 vcp4 vcn4 ota_slice slices={scale} rlength=0.945

* trim group 8
xtrim8_1 outp outn inp inn vdd vss tn8 lp8 vcp8 vcn8 ota_slice slices={scale} rlength=0.945
xtrim8_2 outp outn inp inn vdd vss tn8 lp8 vcp8 vcn8 ota_slice slices={scale} rlength=0.945
xtrim8_3 outp outn inp inn vdd vss tn8 lp8 vcp8 vcn8 ota_slice slices={scale} rlength=0.945
xtrim8_4 outp outn inp inn vdd vss tn8 lp8 vcp8 vcn8 ota_slice slices={scale} rlength=0.945
xtrim8_5 outp outn inp inn vdd vss tn8 lp8 vcp8 vcn8 ota_slice slices={scale} rlength=0.945
xtrim8_6 outp outn inp inn vdd vss tn8 lp8 vcp8 vcn8 ota_slice slices={scale} rlength=0.945
xtrim8_7 outp outn inp inn vdd vss tn8 lp8 vcp8 vcn8 ota_slice slices={scale} rlength=0.945
xtrim8_8 outp outn inp inn vdd vss tn8 lp8 vcp8 vcn8 ota_slice slices={scale} rlength=0.945

.ends ota

* The same OTA with each group's transistors merged into one device of the
* group's fingers, for the OTAs outside the drawn cell. The kit's models hold
* one card an instance, so writing every OTA slice by slice made a run of the
* whole filter ten times slower and five times larger.
.subckt ota_merged outp outn inp inn vdd vss tn0 tn1 tn2 tn4 tn8 lp0 lp1 lp2 lp4 lp8 lc vcp vcn vcp1 vcp2 vcp4 vcp8 vcn1 vcn2 vcn4 vcn8 scale=1
xbase outp outn inp inn vdd vss tn0 lp0 vcp vcn sp16 sn16 mid16 ota_stack slices={16*scale} loadshare=0.6875
xbasedegen sp16 sn16 mid16 vss degen16 scale={scale}
xshare outp outn vdd lc vcp ota_cmshare slices={5*scale}

xtrim1 outp outn inp inn vdd vss tn1 lp1 vcp1 vcn1 sp1 sn1 mid1 ota_stack slices={1*scale}
xtrim1degen sp1 sn1 mid1 vss degen1 slices={scale} rlength=0.945
xtrim2 outp outn inp inn vdd vss tn2 lp2 vcp2 vcn2 sp2 sn2 mid2 ota_stack slices={2*scale}
xtrim2degen sp2 sn2 mid2 vss degen2 scale={scale}
xtrim4 outp outn inp inn vdd vss tn4 lp4 vcp4 vcn4 sp4 sn4 mid4 ota_stack slices={4*scale}
xtrim4degen sp4 sn4 mid4 vss degen4 scale={scale}
xtrim8 outp outn inp inn vdd vss tn8 lp8 vcp8 vcn8 sp8 sn8 mid8 ota_stack slices={8*scale}
xtrim8degen sp8 sn8 mid8 vss degen8 scale={scale}
.ends ota_merged
