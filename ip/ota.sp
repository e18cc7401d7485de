* Unit OTA: 16 base slices and trim groups of 1, 2, 4 and 8
.include ota_group.sp

.subckt ota outp outn inp inn vdd vss tn0 tn1 tn2 tn4 tn8 lp0 lp1 lp2 lp4 lp8 lc vcp vcn scale=1
* base group gives 5 slices of its load current to the common-mode share,
* a fifth of the load at code 7
xbase outp outn inp inn vdd vss tn0 lp0 vcp vcn ota_slice slices={16*scale} loadshare=0.6875
xshare outp outn vdd lc vcp ota_cmshare slices={5*scale}
xtrim1 outp outn inp inn vdd vss tn1 lp1 vcp vcn ota_slice slices={1*scale}
xtrim2 outp outn inp inn vdd vss tn2 lp2 vcp vcn ota_slice slices={2*scale}
xtrim4 outp outn inp inn vdd vss tn4 lp4 vcp vcn ota_slice slices={4*scale}
xtrim8 outp outn inp inn vdd vss tn8 lp8 vcp vcn ota_slice slices={8*scale}

.ends ota
