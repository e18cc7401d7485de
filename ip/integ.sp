* Integrator cell: OTA, negative-resistance unit, common-mode loop and the C2 array
.include ota.sp
.include negr.sp
.include cmfb.sp

.subckt integ outp outn inp inn vdd vss vref tn0 tn1 tn2 tn4 tn8 lp0 lp1 lp2 lp4 lp8 vcp vcn vng lc tcm notas=1
xota outp outn inp inn vdd vss tn0 tn1 tn2 tn4 tn8 lp0 lp1 lp2 lp4 lp8 lc vcp vcn ota
xnegr outp outn vng vss negr
* the cmfb takes the unswitched tail line, so it keeps running when test mode
* turns node 4's OTA off
xcmfb outp outn vref lc vdd vss tcm vcp cmfb notas={notas}

* soft differential clamp: after an overload near cutoff the OTAs compress enough
* to pull the poles onto the imaginary axis, so the swing is held below that
* Each device sits in its own p-well over deep n-well with the body on its source,
* so the knee is the bare LVT threshold, about 0.4 V differential.
xclampp outp outp outn outn sky130_fd_pr__nfet_01v8_lvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
xclampn outn outn outp outp sky130_fd_pr__nfet_01v8_lvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58

* C2 array: two floating halves in antiparallel, so both outputs see the same
* bottom plate, and a grounded part that sets the common-mode loop's dominant pole
xcfloatp outp outn sky130_fd_pr__cap_mim_m3_1 w=23.934 l=23.934
xcfloatn outn outp sky130_fd_pr__cap_mim_m3_1 w=23.934 l=23.934
xcgroundp outp vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcgroundn outn vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends integ
