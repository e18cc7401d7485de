# Node capacitors and output weights set for the worst corner

## Failure

After the tail lines were doubled and the filter moved to merged OTAs, the capacitors beside nodes 1, 3, 4 and 5 were matched to node 2 at tt and code 7 (taus within 0.03%). The ripple then read 0.66 dB at tt, 0.52 at ss_hot, 1.15 at ss_cold and 0.98 at ff_cold, and 1.46 dB at ss_cold and 1.9 V.

## Cause

Node 1's phase at 10 MHz moves from -3.6 mrad at ff_cold to +5.7 mrad at ss_cold (+7.8 at 1.9 V), with its tau 1.5% short there, while nodes 2 to 5 stay within 2 mrad of each other. Node 1 carries six OTAs' output conductance and six negr units, so its residual loss follows the corners more than the other nodes'. Equal taus at tt leave every corner's error on the same side.

## Fix

The taus and phases of all five nodes and the output weights were read at the four corners at their best codes (scratch deck, not committed), and six multipliers (C1, C3, C4, C5, alpha1, alpha3) were chosen to minimise the worst ripple of a model built from those readings: 0.9992, 0.9898, 1.0002, 0.9884, 1.0227 and 1.0044. The capacitors beside the nodes, the attenuator's bottom resistor and capacitors and the alpha3 OTA's scale follow them. A seventh multiplier for node 1's termination found no better optimum.

`signoff sim signoff/panflf.toml ac --corner tt,ss_hot,ss_cold,ff_cold --samples 0 -j 5`, on the schematic with merged OTAs:

| Corner | 1.7 V | nominal | 1.9 V |
|---|---|---|---|
| tt | 0.698 | 0.746 | 0.679 |
| ss_hot | 0.852 | 0.852 | no value |
| ss_cold | 0.951 | 0.951 | 0.946 |
| ff_cold | 0.813 | 0.891 | 0.891 |

The margin is 0.05 dB at ss_cold. At ss_hot and 1.9 V the best-code search gives no value: code 14 shows no -3 dB crossing between 0.85 and 1.15 of the target, while code 15 crosses at 10.97 MHz, which points to a second operating point at code 14; not investigated further. The spread of node 1's loss is the cause left to fix.

## Since then

The fitted capacitor multipliers are gone: since commit 3ec346e the capacitors beside nodes 1, 3, 4 and 5 are calibrated to node 2 at tt and code 7 alone. The two weights are not: the attenuator (0.01693) and the alpha3 OTA (0.10992 of a slice) still carry the values chosen with the fitted alpha1 and alpha3 multipliers. Node 1's drift is not fixed, and the ripple at the crossings of the ranges is listed in the pending list (ranges configuration).
