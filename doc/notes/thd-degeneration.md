# THD after the shorter degeneration

## Failure

With the degeneration halves at 17.2 um the thd bench read -36.4 dB at tt, -38.4 dB at ss_hot, -33.6 dB at ss_cold and -34.6 dB at ff_cold against -36 dB. The first cut read -38.7 dB at its worst corner.

## Cause

The bias loop holds the slice's G, and at a fixed G the degeneration factor F = 1 / (1 - G R) depends on R alone. The pair's gm is then F G, and the tail current is gm over the pair's gm/ID. The peak signal current against the tail, and with it the slice's distortion, is therefore set by the tail current per unit G. Shortening the halves to 17.2 um took the tail from 11.6 to 9.6 uA a slice at tt and to 7.6 uA at ss_cold, where the pair's gm/ID is highest.

The narrower pair that the earlier fix proposed works the wrong way at a fixed tail. A narrower pair at 19 um lowers gm/ID, so the loop raises the tail further, and a pair wide enough to bring the tail back to 9.6 uA raises gm/ID and gives the linearity back. We checked this with a DC sweep of the slice bench's held OTA (code 7, 0.2 V peak differential, the harmonics of the output current). Over the corners this figure sits 3.8 to 4.5 dB below the filter's THD. At ss_cold it follows the tail current whatever the sizes:

| Degeneration (um) | Pair W / L (um) | Tail at tt (uA) | Tail at ss_cold (uA) | Slice THD at ss_cold (dB) |
|---|---|---|---|---|
| 17.2 | 2.4 / 1 | 9.58 | 7.59 | -37.5 |
| 18.5 | 2.0 / 0.6 | 9.52 | 7.76 | -38.4 |
| 19 | 3.2 / 1 | 10.09 | 8.08 | -39.5 |
| 19 | 1.6 / 0.5 | 10.21 | 8.32 | -40.4 |
| 18.2 | 2.4 / 1 | 10.61 | 8.35 | -40.3 |
| 19 | 2.0 / 0.75 | 11.08 | 8.83 | -42.0 |
| 19 | 2.4 / 1 | 11.62 | 9.09 | -42.8 |

A tail near 9.6 uA at tt cannot reach -37.5 dB in the filter at ss_cold, which needs about -41.5 dB from the slice.

## Fix

The halves are 19 um again and the pair stays at W 2.4, L 1, so the tail is 11.6 uA a slice at tt and 9.1 uA at ss_cold. The pair's gate area is unchanged, so the node capacitance and the trim do not move. At the higher F the gate caps over-cancelled (-2.2 mrad at tt, -3.0 at ss_cold on the slice bench), and they are now 0.26 of the pair's gate area (W 0.624, L 1) rather than 0.32.
