# Common-mode offsets of the busy nodes

## Failure

The startup bench at tt ended with the common-mode levels at +45.4, -16.2, -1.9, +9.4 and -8.6 mV from vref on nodes 1 to 5 and +50.2 mV on the output, against a 50 mV band, and node 1 and the output sat 55 to 61 mV high at other corners. Before the finger counts were written the extracted cell sat at 1.6 V, and the schematic's node 4 at 139 mV.

## Cause

The loadbias replica's tail sat on the load diode, at 0.38 to 0.57 V over the corners, while the slices' tails sit on their centre node at 0.21 to 0.24 V. At L 2 that made the replica's current 2.5 to 5% higher than a slice side's, and every fixed load followed it. The common-mode loop steers only the share, about a fifth of the load current, so a 4% surplus in the fixed loads moved the free node of the slice bench 39 mV at tt and added up on node 1 (six OTA outputs) and the output node (four).

## Fix

The replica tail now sits under a hold device whose gate comes from a copy of the slices' centre node: one pair device on vref, a degeneration half and one slice tail, with a diode of the hold device's density on top. The replica's drain then lands within 12 mV of the slices' centre node and its current within 0.6% of a slice side's at tt, ss_hot, ss_cold and ff_cold. loadbias now takes vref.

| Corner | Node 1 (mV) | Node 2 (mV) | Node 3 (mV) | Node 4 (mV) | Node 5 (mV) | Output (mV) | Settle (us) |
|---|---|---|---|---|---|---|---|
| tt | +17.1 | -46.6 | -10.5 | -17.0 | -31.0 | +16.4 | 2.21 |
| ss_hot | +13.7 | -45.8 | +22.7 | -37.5 | +9.5 | +2.2 | 3.54 |
| ss_cold | +9.7 | -82.8 | -35.0 | -47.0 | -60.5 | +11.7 | missed |
| ff_cold | +21.2 | -49.0 | -23.5 | -12.9 | -38.7 | +22.8 | 1.90 |

The levels are the mean of the last microsecond of `signoff sim signoff/panflf.toml startup`.

## Still open

With the loads matched, the one-OTA nodes sit 60 to 90 mV below the busy ones, and ss_cold misses on nodes 2 and 5. Two terms that no global load line can cancel are left. The clamp's level shifts sink about 2.3 uA from each output of every node (ff_cold), which is 1.6% of one OTA's load current but only 0.3% of node 1's. The tails, a few tens of mV above vdsat, also follow their input common mode (about 1.5% for 50 mV at ss_cold), so each node's offset moves the next one the other way, which is the alternating pattern on nodes 2 to 5. A uniform shift of the fixed loads cannot fit ss_cold (a 93 mV spread) inside the band without pushing node 1 over it at tt. We expect to fix this with a per-node compensation of the clamp current and more tail headroom (slice-headroom.md).

The loop's own offset, its gain and the clamp current are dealt with in cmfb-systematic-offset.md.
