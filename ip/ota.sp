* Unit OTA: 17 base slices and trim groups of 1, 2, 4 and 8
.include ota_group.sp

.subckt ota outp outn inp inn vdd vss tn0 tn1 tn2 tn4 tn8 lp0 lp1 lp2 lp4 lp8 lc vcp scale=1 neutral=1
* base group gives 4.8 slices of its load current to the common-mode share,
* a fifth of the load at code 7
xbase outp outn inp inn vdd vss tn0 lp0 vcp ota_group slices={17*scale} loadshare=0.7176
xshare outp outn vdd lc vcp ota_cmshare slices={4.8*scale}
xtrim1 outp outn inp inn vdd vss tn1 lp1 vcp ota_group slices={1*scale}
xtrim2 outp outn inp inn vdd vss tn2 lp2 vcp ota_group slices={2*scale}
xtrim4 outp outn inp inn vdd vss tn4 lp4 vcp ota_group slices={4*scale}
xtrim8 outp outn inp inn vdd vss tn8 lp8 vcp ota_group slices={8*scale}

* neutralization: cross-coupled caps cancel the pair's gate-drain feedthrough,
* which otherwise lags the OTA by 4.9 mrad at 10 MHz. An OTA that is off most
* of the time (the test OTA) takes neutral=0 and keeps only a 2 fF stub, because
* with its pair off the caps would couple its inputs straight into the node
xneutp inp outp sky130_fd_pr__cap_mim_m3_1 w={max(3.2*sqrt(scale*neutral),1)} l={max(3.2*sqrt(scale*neutral),1)}
xneutn inn outn sky130_fd_pr__cap_mim_m3_1 w={max(3.2*sqrt(scale*neutral),1)} l={max(3.2*sqrt(scale*neutral),1)}
.ends ota
