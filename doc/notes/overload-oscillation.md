# Oscillation after an in-band overload

The plan's second review predicted that compression after a full-scale burst at
cutoff could lower the loop gains enough to leave the filter oscillating. The
overload bench confirmed it at typical: after 2 us of 400 mVpp at 10 MHz the output
kept 650 mVpp with no input, with node 2 at 1.05 V peak differential.

Fix: every integrator cell has a soft differential clamp, two diode-connected LVT
NMOS in antiparallel with their bodies on their sources (deep n-well), knee near
0.4 V. A plain pair with bodies on vss had its knee near 0.7 V and did not help. With
the clamp the residual is under 1 uV, node 2 peaks at 0.68 V, and THD at 2 MHz does
not move. The clamp's capacitance was calibrated out with the others.

At ss_cold the first clamp (W 10) let node 2 reach 0.72 V and the filter kept
360 mVpp. The threshold is higher there, so the devices were widened to W 30, which
lowers the knee by about 40 mV; ss_cold then recovers with node 2 at 0.65 V.
