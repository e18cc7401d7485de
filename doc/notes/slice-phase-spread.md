# Ripple over the corners after the cascoded slice

## Failure

With the capacitors calibrated at tt and code 7 (taus within 0.03%), the ac bench read 0.81 dB at tt before the trim was re-centred, and afterwards 1.37 dB at tt (code 6), 1.76 dB at ss_hot (code 13, droop) and 1.76 dB at ff_cold (code 1, peaking).

## Cause

The slice's excess phase at 10 MHz moved with the corner, from -4.4 mrad (lead) at ss_hot and -3.9 at ss_cold to +0.8 at ff_cold at code 7 (slice bench). Taking the cancellations out one at a time on the slice bench showed why. Without the MIM source capacitor the slice lagged 8.1 to 9.3 mrad at every corner, and the capacitor's lead followed the R C product of res_high_po and MIM (10.1 mrad at tt, 13.7 at ss_hot, 7.2 at ff_cold), which moves by the same 0.75 to 1.36 as the cutoff. The MIM cross caps on the drains spread the same way (1.1 to 3.0 mrad). About 4 mrad of the lag was the LVT cascode's pole (3.1 to 5.1 mrad over the corners).

## Fix

The lag is now cancelled by gate capacitance. An LVT device at the pair's length, with its gate on one input and its source and drain on the other side's source, puts a zero on the degenerated sources. Its channel sits at the pair's own overdrive, so it follows Cox as the pair's Cgs does, and because the bias loop holds G_s R_D fixed, gm R of the pair is the same at every corner. One such cap cancels both the gate-capacitance lag and the gate-drain feedthrough, so the MIM source and cross caps are gone. A regular nfet_01v8 cascode at L 0.15 replaces the LVT at 0.35 and takes about 1 mrad off its pole. At a third of the pair's gate area the slice bench reads 0.19 mrad at tt, 0.25 at ss_hot, 0.05 at ss_cold and 0.36 at ff_cold (code 7), a spread of 0.31 mrad. In the filter the integrators' phase errors at tt are then -1.2, -2.8, -0.9, -0.8 and -0.3 mrad on nodes 1 to 5, all of it loss lead. The native gain, 611 to 942 over the corners before, is 454 to 529 with the regular cascode, so the negr line was raised (its units at L 9.2 rather than 18.3) for a ratio of 0.66 at tt and 0.82 at ff_cold.

The gate caps sit exactly at the cancellation point of the pair's input admittance, so they add no conductance to the driving node, only gate capacitance, which the node calibration takes out.
