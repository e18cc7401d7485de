# Ripple over the corners after the cascoded slice

## Failure

With the capacitors calibrated at tt and code 7 (taus within 0.03%), the ac bench read 0.81 dB at tt before the trim was re-centred, and afterwards 1.37 dB at tt (code 6), 1.76 dB at ss_hot (code 13, droop) and 1.76 dB at ff_cold (code 1, peaking).

## Cause

The slice's excess phase at 10 MHz moves with the corner, from -4.4 mrad (lead) at ss_hot and -3.9 at ss_cold to +0.8 at ff_cold at code 7 (slice bench). The source capacitor cancels the gate-capacitance lag at tt only, because the two terms follow the resistor, the pair's gm and the MIM differently. The integrators' own phase errors at tt also reach -2.5 mrad on nodes 2 and 4 and +2.3 on node 5 against the 0.5 mrad budget, and node 1's residual was set through the self-feedback scale (0.9896) at tt only.

## Fix

Not done yet. The lag to be cancelled should be made small before it is cancelled: a shorter pair or a smaller Cgs into the degeneration, so that the source capacitor carries a few mrad rather than eight. The node losses of nodes 2, 4 and 5 then need the same per-node check as node 1 and the parasitic shares matched with dummies.
