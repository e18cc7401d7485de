# Node capacitance that moved with the trim code

## Failure

With the capacitors calibrated at tt and code 7, the five time constants agreed within 0.1% at that code, but at codes 0 and 15 they spread by 1.5% and 1.7% (scratch deck with the code forced, relative time constants at 10 MHz):

| Code | Node 1 | Node 2 | Node 3 | Node 4 | Node 5 |
|---|---|---|---|---|---|
| 0 | 0.9930 | 0.9906 | 1.0015 | 1.0028 | 1.0052 |
| 7 | 1.0009 | 0.9994 | 1.0004 | 1.0003 | 0.9999 |
| 15 | 1.0126 | 1.0100 | 0.9992 | 0.9976 | 0.9931 |

The corners use codes far from 7 (1 at ff_cold, 12 to 14 at the slow corners), so the ripple row read 1.13 to 1.39 dB there against 0.84 dB at tt.

## Cause

An enabled slice loads its input with the pair's gate capacitance, bootstrapped by the degeneration, and with the gate-cap devices. A disabled slice, whose tail is off, loads it with almost nothing. Every node drives two OTA inputs, so the change with the code is about the same in fF on every node, about 7 fF a side for each slice, and it is largest against the smallest capacitor, node 2's. The OTA outputs add about a fifth as much, which node 1 with its six outputs also shows.

## Fix

ip/trimcap.sp puts pair-sized LVT gates on nodes 3, 4 and 5, one set for each trim group, whose channels are inverted while their group is on (select lines from trimsel, the inverted trim pins). Their size a slice, 1.5, 1.81 and 5.1 pair gates, makes each node's relative change equal node 2's, so the code moves all five time constants alike. A fixed part worth 26 slices gives those nodes node 2's share of device capacitance as well, so the MIM's corner spread moves them alike too. The node capacitors beside the cells were then recalibrated at tt and code 7, with node 2's capacitor, which is drawn in the cell, left as it was.

After the change the time constants at codes 0 and 15 agree with code 7 within 0.07%, and at ff_cold the spread fell from 0.75% to 0.24%.
