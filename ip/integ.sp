* Integrator cell: OTA, negative-resistance unit, common-mode loop and the C2 array
.include ota.sp
.include negr.sp
.include cmfb.sp

.subckt integ outp outn inp inn vdd vss vref tn0 tn1 tn2 tn4 tn8 lp0 lp1 lp2 lp4 lp8 vcp vng lc notas=1
xota outp outn inp inn vdd vss tn0 tn1 tn2 tn4 tn8 lp0 lp1 lp2 lp4 lp8 lc vcp ota
xnegr outp outn vng vss negr
xcmfb outp outn vref lc vdd vss tn0 vcp cmfb notas={notas}

* C2 array: two floating halves in antiparallel, so both outputs see the same
* bottom plate, and a grounded part that sets the common-mode loop's dominant pole
xcfloatp outp outn sky130_fd_pr__cap_mim_m3_1 w=24.008 l=24.008
xcfloatn outn outp sky130_fd_pr__cap_mim_m3_1 w=24.008 l=24.008
xcgroundp outp vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcgroundn outn vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends integ
