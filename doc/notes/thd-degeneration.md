# THD after the shorter degeneration

## Failure

The thd bench reads -36.4 dB at tt, -38.4 dB at ss_hot, -33.6 dB at ss_cold and -34.6 dB at ff_cold against -36 dB. The first cut read -38.7 dB at its worst corner.

## Cause

The degeneration halves were shortened from 19 to 17.2 um to bring the tail from 11.6 to 9.6 uA a slice at the G that the bias loop holds. At a fixed G the pair's gm then falls with its current while R falls faster, so gm R and the degeneration factor drop, and the slice's linear range falls with them. The cold corners, where 2F / (gm/ID) is smallest, lose the most.

## Fix

Not done yet. The tail current should come down through the pair's gm/ID rather than through the degeneration: a narrower pair (lower W/L at L 1) runs at a larger overdrive, so the 19 um halves can stay and the factor returns to about 2.5. The gate-cap cancellation is scaled to the pair's gate area and must be re-tuned with it, and the noise (141 uV at ss_hot now) has room for the lower gm/ID.
