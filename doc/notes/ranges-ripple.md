# Ripple at the hot and cold crossings of the ranges

## Failure

The ripple row holds at every crossing of 1.7 to 1.9 V and -20 to 85 C with typical, slow and fast transistors. The locked corners have no hot corner with typical or fast transistors, and the ac bench read the band edge on 100 points a decade, so at ss, -20 C, 1.9 V it missed the last 0.27 dB of the dip below the cutoff. signoff/ranges.toml now holds the row at five crossings (tt, 85 C at 1.7 and 1.9 V; ff with low passives, 85 C at 1.7 and 1.9 V; ss with high passives, -20 C, 1.9 V), and the ac bench reads the gain at the cutoff and on a 0.1% grid from 0.9 to 1.05 of it. Its first run (commit 8138fec) read 13.56, 1.57, 20.93, 4.79 and 1.235 dB.

## Causes

Node 1 carries six OTA outputs and six negr units where the other nodes carry one of each, so whatever an OTA output adds to a node, node 1 takes six times, and its tau and loss drift with the corners while the other four nodes hold together. Three things added to the OTA outputs:

1. The off trim groups' cascodes sat on the live vcp and vcn lines, weakly on above floating nodes: one OTA's output capacitance read 80.8 fF with them cut off, 96.6 to 143 fF on the live lines (disabled-group-leakage.md).
2. The PMOS cascode line fell with the slice current and left the cascodes in triode at 85 C and 1.7 V (vcp-stack-split.md).
3. The NMOS cascode line's drop grew with the slice current and left the cascodes in triode at 85 C and 1.9 V (vcn-threshold-step.md).

## Attempts

1. Each trim group takes its own cascode lines, held at the rails while the group is off, and the trim dummies beside the nodes follow the code (commits 681b5cb and 3ec346e). The capacitors beside nodes 1, 3, 4 and 5 are calibrated to node 2 at tt and code 7, not fitted at the corners.
2. vcp hangs from a supply divider tap (commit 048d8b4). With attempts 1 and 2, the CI run of commit 539b66a read 0.72 to 1.31 dB over the five crossings.
3. vcn takes a threshold step instead of an I R drop (commit dec38bd).
4. A trial that gave every node the same share of MIM (smaller C2 units, gate dummies on node 2) matched the nodes' MIM sensitivity within 0.1 point but left node 1's tau 1.2% long at ss_hot and 1.0% short at ff_cold, 1.27 and 1.38 dB at those locked corners. It was not kept.

## Where it stands

`signoff sim signoff/ranges.toml ac` at commit dec38bd, on the schematic (its signoff run gives the same two missing values):

| Crossing | Code | Ripple |
|---|---|---|
| tt, 85 C, 1.7 V | 8 | 0.750 dB |
| tt, 85 C, 1.9 V | | no value |
| ff, low passives, 85 C, 1.7 V | 3 | 1.343 dB, peak at the band edge |
| ff, low passives, 85 C, 1.9 V | | no value |
| ss, high passives, -20 C, 1.9 V | 12 | 1.186 dB, dip at the band edge |

At 85 C and 1.9 V the operating-point solver lands on an unstable point of the bias loop at codes 8 and 9, so the best-code search finds no crossing (bias-second-state.md). The locked corners read 0.64 to 0.95 dB, and 0.56 to 0.99 dB at 1.7 and 1.9 V except ss_cold at 1.9 V, which is the last crossing above. The row stays in the pending list with these figures after the three attempts and the trial above.

Node 1's time constant and phase at 10 MHz against the mean of nodes 3 to 5, at each corner's best code (scratch taus deck, build/scratch, not committed, commit dec38bd):

| Corner | Code | Node 1 tau | Node 1 phase | Node 2 phase |
|---|---|---|---|---|
| tt | 8 | +0.05% | -1.7 mrad | -3.2 mrad |
| ss_hot | 14 | -0.09% | -5.3 mrad | -3.7 mrad |
| ff_cold | 2 | +0.35% | -0.6 mrad | -3.1 mrad |
| ff, low passives, 85 C, 1.7 V | 3 | +2.11% | -20.9 mrad | -8.7 mrad |
| ss, high passives, -20 C, 1.9 V | 12 | -1.24% | +2.5 mrad | -2.3 mrad |

At ff, 85 C, 1.7 V the PMOS cascodes keep 7.6 mV and the OTA's native gain is 169 against 411 at tt (slice bench over the nine corners, commit 539b66a), so each OTA output adds about 2.4 times its tt conductance, and node 1 six times that. The negr units track G, not the OTAs' output conductance, so the residual loss is not cancelled. What is left to fix is node 1's dependence on its six OTA outputs: a negr that follows the outputs' conductance, or more stack headroom at 85 C and 1.7 V.
