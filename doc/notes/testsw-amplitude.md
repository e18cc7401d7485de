# Test oscillator: start time against amplitude

## Failure

The first plan for test mode relied on a cross-coupled boost pair alone, which was to grow the oscillation from the kick and saturate first at 70 mV peak on node 4. That cannot work on node 4. With the negative-resistance unit in place, the node keeps only about 0.5 uS of differential loss, and a tanh pair settles where its saturated current meets that loss. For 70 mV this needs a tail of about 55 nA, whose small-signal conductance (I / 4 n kT/q, about 0.4 uS) is too small to start the loop at all. A tail large enough to start within a few microseconds (tens of uS of negative conductance) swings node 4 until the OTAs themselves compress.

## Cause

The amplitude of a saturating pair is set by the ratio of its current to a linear loss, and node 4 has almost no linear loss of its own. The node's residual loss also moves with the negr ratio (0.5 to 0.95), so even a balanced small pair would not hold its amplitude over the corners.

## Fix

A defined loss is added in test mode only: two diode-connected pairs on node 4 with opposite 16:1 width ratios (a doublet), on tails from ttn0. The doublet is weak at small swing and rises steeply near 50 mV, so the boost pair sees a large net negative conductance while the oscillation grows and a positive one above the target swing. The balance point follows kT/q and the current and width ratios only, and not the node's residual loss.

The ratio was set in the scratch rig (real OTAs, kit capacitors, bench-side bias and common-mode control, 12 mV kick at tt). The boost pair has 2 tail units in every row, and the swing is read about 6 us after the kick.

| Loss doublet | Loss tail units a pair | Node 4 swing | Growth |
|---|---|---|---|
| 8:1 | 2 | 79 mV | fast |
| 8:1 | 2.2 | 62 mV | moderate |
| 8:1 | 2.5 | 30 mV, still growing | slow |
| 8:1 | 3 | decays | none |
| 16:1 | 3 | 103 mV | fast |
| 16:1 | 4 | 70 mV | fast |
| 16:1 | 4.5 | 54 mV | moderate |
| 16:1 | 5 | 33 mV, still growing | slow |

The 16:1 doublet is less sensitive to the current ratio than the 8:1. We first used 4.5 units a pair, and on the cascoded slice moved to 4.75 (testsw-share-split.md). Growth near the balance point stays slow, so the kick was raised to about 38 mV, most of the settled swing. In the whole filter at ss_hot (code 7, bias generator stood in by ideal sources), the start took 4.4 us with a 30 mV kick and 2.4 us with 38 mV. The kick capacitors are placed on both sides and tied to vss in normal mode, and with the boost and loss devices testsw adds 0.20 pF to the differential capacitance of node 4 (0.22 pF in test mode).
