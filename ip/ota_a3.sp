* Weighted OTA for alpha3: the unit OTA scaled to 0.10992 of each slice, set
* with alpha1 and the node capacitors for the least worst ripple over the corners
.include ota_group.sp

.subckt ota_a3 outp outn inp inn vdd vss tn0 tn1 tn2 tn4 tn8 lp0 lp1 lp2 lp4 lp8 lc vcp vcn vcp1 vcp2 vcp4 vcp8 vcn1 vcn2 vcn4 vcn8
xbase outp outn inp inn vdd vss tn0 lp0 vcp vcn ota_slice slices={16*0.10992} loadshare=0.6875
xshare outp outn vdd lc vcp ota_cmshare slices={5*0.10992}
xtrim1 outp outn inp inn vdd vss tn1 lp1 vcp1 vcn1 ota_slice slices={1*0.10992}
xtrim2 outp outn inp inn vdd vss tn2 lp2 vcp2 vcn2 ota_slice slices={2*0.10992}
xtrim4 outp outn inp inn vdd vss tn4 lp4 vcp4 vcn4 ota_slice slices={4*0.10992}
xtrim8 outp outn inp inn vdd vss tn8 lp8 vcp8 vcn8 ota_slice slices={8*0.10992}

.ends ota_a3
