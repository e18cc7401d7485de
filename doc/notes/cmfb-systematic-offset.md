# Common-mode levels held away from vref

## Failure

With the loads matched (startup-cm-offset.md), the whole filter still settled with its nodes 10 to 88 mV from vref at its best codes, alternating in sign along the chain. Node 2 sat at -47 mV at tt and -88 mV at ss_cold, and the startup bench missed its 50 mV band at ss_cold.

## Cause

Four terms, all in the common-mode loops, measured at the operating point of the whole filter at tt and code 7:

| Term | Effect at tt |
|---|---|
| Error pair drains at different voltages (sense side on its diode, reference side on vss) | sense current 7% under half the tail at zero error |
| Error pair at W/L 2, in strong inversion | pair gm/ID near 6, so a 2 uA common-mode step moved node 2 by 26 mV |
| Devices scaled by notas written as one wide finger | error tail of node 1 10% and of the output 9% under nominal, since the models bin on finger width |
| Clamp level-shift sinks, 1.5 uA a side (3.7 uA at ss_cold) | about 10 mV low on every one-OTA node at tt with the new pair, 25 mV at ss_cold |

The tails' output conductance then turns each node's offset into a current error on the next one. At tt each slice's tail moved 3.9 nA for 1 mV of input common mode, 45 nA/mV a side for one OTA at code 7, against 79 nA/mV a side of loop transconductance, so more than half of every offset was handed on.

## Fix

In cmfb.sp the reference drain of the error pair sits on its own diode, matched to the sense diode, so both drains are within 1 mV of each other. The pair is W 8 L 0.5 (gm/ID 12.9 at tt, 15.5 at ss_cold) at the same gate area, which roughly doubles the loop transconductance. Every device that scales with notas has one finger a unit, as the cell draws it. In clamp.sp a third sink on vnf feeds a PMOS diode, and two copies of it return the level-shift current to the outputs (W 4 L 2, which stays saturated at ss_cold and 1.7 V, where W 2 L 4 returned 23% too little). Their output conductance is 29 nS a side at tt.

Levels from `signoff sim signoff/panflf.toml startup --corner tt,ss_hot,ss_cold,ff_cold -j 2`, the mean of the last microsecond, in mV from vref:

| Corner | Node 1 | Node 2 | Node 3 | Node 4 | Node 5 | Output | Settle (us) |
|---|---|---|---|---|---|---|---|
| tt | -0.3 | -0.8 | -0.7 | -0.7 | -1.0 | +5.3 | 2.22 |
| ss_hot | -1.9 | -0.7 | -1.3 | -1.8 | -1.0 | +3.5 | 3.50 |
| ss_cold | -7.6 | -7.4 | -7.4 | -8.2 | -7.6 | -1.7 | 2.98 |
| ff_cold | +1.4 | -0.3 | -0.1 | +0.6 | -0.5 | +7.0 | 1.98 |

At ss_cold and its best code (12) the nodes sit at -8.9 to -9.8 mV and the output at -5.4 mV. The common-mode step settles in 116 ns at worst against 652 ns. The phase margins that the cmfb bench gave at the time came from a voltage injection alone and read node 1 about 23 deg high; cmfb-node1-crossover.md has the margins from both injections.

## Ripple

The node capacitors and node 1's self feedback were calibrated with the old levels in place, so the ripple moves with the levels. Each OTA's G follows its input common mode, and node 2's loss follows its own level through the PMOS cascodes' margin: at tt its phase went from -3.66 to -4.79 mrad when it rose from -47 mV to vref. Node 1's effective tau at ss_cold fell from 0.996 to 0.978 of nominal once the feedback OTAs' inputs came up to vref.

| Corner | Before (dB) | After (dB) |
|---|---|---|
| tt | 0.71 | 0.80 |
| ss_hot | 0.89 | 0.65 |
| ss_cold | 1.19 | 1.28 |
| ff_cold | 0.79 | 1.02 |

The node capacitors' trim units and node 1's self-feedback scale have to be recalibrated at the new levels before the ripple row can be judged on this change.

The power at tt and code 7 rises from 7.43 to 7.51 mW (the returned clamp current and the error tails of node 1 and the output, now at their nominal two units an OTA). The negr ratio at tt stays at 0.527.
