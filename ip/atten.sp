* Compensated R-C attenuator of 0.01693 ahead of the alpha1 OTA

.subckt atten inp inn outp outn vss
* divider: 14 kOhm across the outputs keeps its noise near 4% of the filter's,
* and 2 x 416 kOhm loads node 1 with 0.004 G
xtopp inp outp vss sky130_fd_pr__res_high_po w=0.35 l=446
xtopn inn outn vss sky130_fd_pr__res_high_po w=0.35 l=446
xbottom outp outn vss sky130_fd_pr__res_high_po w=0.69 l=31.34

* compensation: Rtop Ctop = Rbottom Cbottom, less the OTA's input capacitance
xctopp inp outp sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xctopn inn outn sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcbottomp outp outn sky130_fd_pr__cap_mim_m3_1 w=16.191 l=16.191
xcbottomn outn outp sky130_fd_pr__cap_mim_m3_1 w=16.191 l=16.191
.ends atten
