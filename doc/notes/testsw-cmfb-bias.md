# Test mode: node 4 loses its common-mode loop

## Failure

In the whole filter at tt, node 4 never oscillated in test mode (testmode bench, no slicer edges). Its common mode fell to 0.48 V and node 5 rose to 1.78 V, and an operating point with test high lands in the same state. The state does not depend on the boost circuits: with the boost pair, loss doublet and their supplies removed from testsw, node 4 settles at 0.11 V.

## Cause

The integrator cell passes its tn0 port to its cmfb, and node 4's cell gets the steered line ntn0 there. In test mode ntn0 is held at vss, so node 4's cmfb loses its follower sinks, its reference sink and its error tail together. The share line lc4 then rises to 1.35 V, the share of both node-4 OTAs is off, and nothing pulls node 4 back. Node 5's inputs follow node 4 down and its loads take it to the rail, which keeps the test OTA's inputs high and node 4 low.

## Fix

The cmfb of every integrator cell must be biased from the unswitched tn0. We gave `integ` one more port for its cmfb bias and tied it to tn0 in all five instances. In a scratch copy with only that change, the testmode bench gave:

| Figure | Without the change | With the change |
|---|---|---|
| start_us | no oscillation | 1.62 |
| v4_peak_mv | 0.0000004 | 52.1 |
| fosc_mhz | none | 4.169 |
| count | 0 | 170 |
| fc_pred_mhz | none | 9.826 |
| fc_meas_mhz | 9.703 | 9.703 |
| count_error_pct | 100 | 1.27 |

The integrator cell now has the port (tcm), tied to tn0 in all five instances.
