* Integrator cell: OTA, negative-resistance unit, common-mode loop and the C2 array
.include ota.sp
.include negr.sp
.include cmfb.sp
.include clamp.sp

.subckt integ outp outn inp inn vdd vss vref tn0 tn1 tn2 tn4 tn8 lp0 lp1 lp2 lp4 lp8 vcp vcn vcp1 vcp2 vcp4 vcp8 vcn1 vcn2 vcn4 vcn8 vng lc tcm vnf notas=1
xota outp outn inp inn vdd vss tn0 tn1 tn2 tn4 tn8 lp0 lp1 lp2 lp4 lp8 lc vcp vcn vcp1 vcp2 vcp4 vcp8 vcn1 vcn2 vcn4 vcn8 ota
* the cmfb takes the unswitched tail line, so it keeps running when test mode
* turns node 4's OTA off
xcmfb outp outn vref lc vdd vss tcm vcp cmfb notas={notas}
xbody outp outn vdd vss vng vnf integ_body
.ends integ

* The drawn variants for the nodes whose cmfb serves more than one OTA
.subckt integ_n1 outp outn inp inn vdd vss vref tn0 tn1 tn2 tn4 tn8 lp0 lp1 lp2 lp4 lp8 vcp vcn vcp1 vcp2 vcp4 vcp8 vcn1 vcn2 vcn4 vcn8 vng lc tcm vnf
xota outp outn inp inn vdd vss tn0 tn1 tn2 tn4 tn8 lp0 lp1 lp2 lp4 lp8 lc vcp vcn vcp1 vcp2 vcp4 vcp8 vcn1 vcn2 vcn4 vcn8 ota
xcmfb outp outn vref lc vdd vss tcm vcp cmfb_n1 notas=6
xbody outp outn vdd vss vng vnf integ_body
.ends integ_n1

.subckt integ_n4 outp outn inp inn vdd vss vref tn0 tn1 tn2 tn4 tn8 lp0 lp1 lp2 lp4 lp8 vcp vcn vcp1 vcp2 vcp4 vcp8 vcn1 vcn2 vcn4 vcn8 vng lc share tcm vnf
* The OTA's common-mode share leaves the cell on its own port, so the test network
* can hold it off in test mode while the cmfb's line drives the test OTA's share.
* With its tails off, a share left on lc would only push current into the node.
xota outp outn inp inn vdd vss tn0 tn1 tn2 tn4 tn8 lp0 lp1 lp2 lp4 lp8 share vcp vcn vcp1 vcp2 vcp4 vcp8 vcn1 vcn2 vcn4 vcn8 ota
xcmfb outp outn vref lc vdd vss tcm vcp cmfb notas=2
xbody outp outn vdd vss vng vnf integ_body
.ends integ_n4

* Everything of the cell but its OTA and cmfb
.subckt integ_body outp outn vdd vss vng vnf
xnegr outp outn vng vss negr

* soft clamp: after an overload near cutoff the OTAs compress enough to pull
* the poles onto the imaginary axis, so each output is held near vref -/+ V_K,
* below the slices' linear range at every corner
xclamp outp outn vnf vdd vss clamp

* C2 array: two floating halves in antiparallel, so both outputs see the same
* bottom plate, and a grounded part that sets the common-mode loop's dominant pole.
* Every node capacitor is built from the same 9.53 um unit, so the MIM's edge
* term moves all five taus alike over the cap corners; one small trim unit a
* side sets the value.
xcfloatp1 outp outn sky130_fd_pr__cap_mim_m3_1 w=9.53 l=9.53
xcfloatp2 outp outn sky130_fd_pr__cap_mim_m3_1 w=9.53 l=9.53
xcfloatp3 outp outn sky130_fd_pr__cap_mim_m3_1 w=9.53 l=9.53
xcfloatp4 outp outn sky130_fd_pr__cap_mim_m3_1 w=9.53 l=9.53
xcfloatp5 outp outn sky130_fd_pr__cap_mim_m3_1 w=9.53 l=9.53
xcfloatp6 outp outn sky130_fd_pr__cap_mim_m3_1 w=9.53 l=9.53
xcfloatptrim outp outn sky130_fd_pr__cap_mim_m3_1 w=4.465 l=4.465
xcfloatn1 outn outp sky130_fd_pr__cap_mim_m3_1 w=9.53 l=9.53
xcfloatn2 outn outp sky130_fd_pr__cap_mim_m3_1 w=9.53 l=9.53
xcfloatn3 outn outp sky130_fd_pr__cap_mim_m3_1 w=9.53 l=9.53
xcfloatn4 outn outp sky130_fd_pr__cap_mim_m3_1 w=9.53 l=9.53
xcfloatn5 outn outp sky130_fd_pr__cap_mim_m3_1 w=9.53 l=9.53
xcfloatn6 outn outp sky130_fd_pr__cap_mim_m3_1 w=9.53 l=9.53
xcfloatntrim outn outp sky130_fd_pr__cap_mim_m3_1 w=4.465 l=4.465
xcgroundp outp vss sky130_fd_pr__cap_mim_m3_1 w=9.53 l=9.53
xcgroundn outn vss sky130_fd_pr__cap_mim_m3_1 w=9.53 l=9.53
.ends integ_body

* The cells as the filter simulates them, with each group of the OTA's slices
* merged into one device. A run of the whole filter on the slice-by-slice cells
* takes about six times as long; the two forms' G agree within 0.11% over the
* corners. Put back, the filter takes the drawn cells above.
.subckt integ_merged outp outn inp inn vdd vss vref tn0 tn1 tn2 tn4 tn8 lp0 lp1 lp2 lp4 lp8 vcp vcn vcp1 vcp2 vcp4 vcp8 vcn1 vcn2 vcn4 vcn8 vng lc tcm vnf notas=1
xota outp outn inp inn vdd vss tn0 tn1 tn2 tn4 tn8 lp0 lp1 lp2 lp4 lp8 lc vcp vcn vcp1 vcp2 vcp4 vcp8 vcn1 vcn2 vcn4 vcn8 ota_merged
xcmfb outp outn vref lc vdd vss tcm vcp cmfb notas={notas}
xbody outp outn vdd vss vng vnf integ_body
.ends integ_merged

.subckt integ_n1_merged outp outn inp inn vdd vss vref tn0 tn1 tn2 tn4 tn8 lp0 lp1 lp2 lp4 lp8 vcp vcn vcp1 vcp2 vcp4 vcp8 vcn1 vcn2 vcn4 vcn8 vng lc tcm vnf
xota outp outn inp inn vdd vss tn0 tn1 tn2 tn4 tn8 lp0 lp1 lp2 lp4 lp8 lc vcp vcn vcp1 vcp2 vcp4 vcp8 vcn1 vcn2 vcn4 vcn8 ota_merged
xcmfb outp outn vref lc vdd vss tcm vcp cmfb_n1 notas=6
xbody outp outn vdd vss vng vnf integ_body
.ends integ_n1_merged

.subckt integ_n4_merged outp outn inp inn vdd vss vref tn0 tn1 tn2 tn4 tn8 lp0 lp1 lp2 lp4 lp8 vcp vcn vcp1 vcp2 vcp4 vcp8 vcn1 vcn2 vcn4 vcn8 vng lc share tcm vnf
xota outp outn inp inn vdd vss tn0 tn1 tn2 tn4 tn8 lp0 lp1 lp2 lp4 lp8 share vcp vcn vcp1 vcp2 vcp4 vcp8 vcn1 vcn2 vcn4 vcn8 ota_merged
xcmfb outp outn vref lc vdd vss tcm vcp cmfb notas=2
xbody outp outn vdd vss vng vnf integ_body
.ends integ_n4_merged
