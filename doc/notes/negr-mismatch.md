# Negr: mismatch of g_neg

## Failure

Over 16 fixed-seed mismatch samples at ff_cold, one negr unit's g_neg had a sigma of 5.7% (0.23 uS of 4.05 uS at code 7). With the OTA offsets nulled, 7 of the 16 samples put node 1, 2 or 4 at a ratio of 1.0 or more at code 7.

## Cause

Two parts add up to that figure. The first belongs to the negr line itself. Its PMOS mirror (W 2 L 2) and the vng diode and tails (W 1 L 4) ran near weak inversion on small areas, so the 4:1 mirror and each tail against the diode carried about 3% each. The second is common to every OTA. The G loop sets tn0 to hold the replica's G against the replica's own offset, and since a degenerated slice's G moves with only about a quarter of its current, a slice-sized tail on tn0 spreads by 6.9% at ff_cold. The summing units follow tn0, so the negr current carries the same spread. The OTA output conductance follows it at about half the rate (g_out of node 1, six OTAs, spreads by 2 to 3%), so it does not cancel in the ratio.

## Fix

The line and the tail now run in strong inversion on long devices:

| Device | First cut | Now |
|---|---|---|
| PMOS mirror | 4 diode, 1 copy, W 2 L 2 | 8 diode, 4 copy, W 1 L 16 |
| vng diode | 1, W 1 L 4 | 2, W 1 L 20 |
| negr tail | W 1.13 L 4 | W 1.14 L 20 |
| cross pair | LVT W 1 L 1 | unchanged |

The pair was kept, so the unit still puts 3.5 fF of differential capacitance on its node (gate 4.1 fF and drain junction 0.39 fF a device at tt) and the node capacitors need no new calibration. The vng line now carries about 1.3 pF of tail gates, and the second diode unit holds its time constant near 0.2 us. The start-up bench reads 2.28 us at ss_cold, as before, and the test-mode bench at tt starts in 1.60 us with a count error of 0.47%.

The figures below are at ff_cold and code 7 over 16 fixed seeds. The unit-to-unit row comes from eight units on one line in a scratch deck (128 draws), and the line's own row from the spread of g_neg once its dependence on the summed current is taken out.

| Sigma | First cut | Now |
|---|---|---|
| g_neg of one unit, unit to unit | 2.6% | 1.1% (pair offset 0.9%, tail 0.5%) |
| g_neg of one unit, negr line and unit without tn0 | 3.0% | 1.0% |
| g_neg of one unit as the bench reads it | 5.7% | 5.6% |
| ratio of node 1, code 7 | 5.7% | 3.5% |
| ratio of node 2, code 7 | 5.4% | 5.2% |
| ratio_max | 5.0% | 3.2% |
| samples with a ratio of 1.0 or more at code 7 | 7 | 5 |

The negr's own part is under the 2% target. The raw figure is not, because tn0's spread remains, and node 2's ratio is now set mostly by its single OTA's g_out (2.5% to 4.2% depending on the draw) and by that common term. A G-loop replica with smaller offset (the sixteen-slice replica in bias-replica-mismatch.md) is what would cut the common term.
