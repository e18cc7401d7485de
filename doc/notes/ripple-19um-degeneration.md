# Ripple after the 19 um degeneration

## Failure

With the degeneration halves back at 19 um and the gate caps at 0.26 of the pair's area, the node capacitors unchanged, the ac bench reads 1.10 dB at tt (code 7), 0.98 dB at ss_hot (code 14), 1.42 dB at ss_cold (code 12) and 1.44 dB at ff_cold (code 1). At 17.2 um it read 0.74 to 0.91 dB.

## Cause

Not isolated yet. The slice bench shows two changes that move the nodes' loss and phase. The native gain fell from 454 to 316 at ss_hot and from 525 to 475 at tt, with the slice now at 11.6 uA rather than 9.6 uA. The tail also keeps only 33 mV above vdsat at ss_hot (input at 1.0 V, no peak), against 96 mV before. The excess phase at 10 MHz is 0.06, -0.15, -0.44 and 0.19 mrad at tt, ss_hot, ss_cold and ff_cold (0.19, 0.25, 0.05 and 0.36 before), a spread of 0.63 mrad against 0.31.

## Fix

Not done yet. The integrators' taus and phase errors should be read per node at tt and ff_cold, the node capacitors recalibrated in units and trim units as in mim-edge-term.md, and the gate-cap ratio set again if the phase spread is what moves the corners apart.
