# Test mode at ss_hot: no count

## Failure

The pending list had the testmode bench giving no count at ss_hot (CI run of e682644), while tt, ss_cold and ff_cold counted within 0.9 to 2%. The failure appeared after the test OTA's PMOS cascodes moved to their own line (tvcp), so that change was suspected.

## Cause

The tvcp line is not the cause. On e682644 at ss_hot and code 14, the bench fails the same way with xtest4's cascodes put back on vcp (v4_peak_mv 1.8e-7 against 3.0e-6, count 0 in both).

The oscillator does start there. The kick lands within 0.1 us of test entry and node 4 swings about 30 mV for the first microsecond. Then the common mode of nodes 4 and 5 runs away, and the swing dies with it:

| Time after entry | Node 4 common mode | Node 5 common mode | lc4 | Node 4 differential |
|---|---|---|---|---|
| before entry | 0.926 V | 1.101 V | 0.640 V | 0 |
| 0.3 us | 0.953 V | 0.892 V | 0.670 V | 16.6 mV |
| 0.5 us | 1.108 V | 0.848 V | 0.706 V | -22.5 mV |
| 1.0 us | 1.427 V | 0.805 V | 0.851 V | 17.4 mV |
| 2.5 us and after | 1.428 V | 0.816 V | 0.845 V | 0 |

In test mode nodes 4 and 5 close a common-mode loop through int5 and the test OTA. Each OTA's tails follow their input common mode, so an offset on one node is handed to the other with the opposite sign (startup-cm-offset.md), and two such steps make the loop positive. At ss_hot and 1.7 V the tails sit almost on vdsat (stack_headroom in the pending list), so this loop gain is high. On e682644 node 4 already sat 74 mV under vref and node 5 101 mV above it in normal mode, from the common-mode loops' systematic offset. The entry transient then pulled node 5 down by 200 mV, which starves the test OTA's tails. Node 4 rose until lc4 had turned its share off, and the two nodes latched at 1.43 V and 0.82 V with the oscillation gone.

The merge of the cmoff branch (1611555) removed that offset: the error pair's reference drain on its own diode and the clamp's shift current returned to each output. On bdaa241 every node sits within 2 mV of 1.02 V at ss_hot before entry, and in test mode node 4's common mode stays between 0.96 and 1.09 V and settles at 1.018 V:

| Time after entry | Node 4 common mode | Node 5 common mode | lc4 | Node 4 differential |
|---|---|---|---|---|
| before entry | 1.019 V | 1.020 V | 0.674 V | 0 |
| 0.3 us | 0.963 V | 0.977 V | 0.668 V | 11.2 mV |
| 1.0 us | 1.011 V | 1.018 V | 0.671 V | 6.5 mV |
| 1.5 us | 1.015 V | 1.021 V | 0.672 V | 38.9 mV |
| 2.5 us | 1.018 V | 1.021 V | 0.673 V | 7.9 mV |

Node 4 reaches ±48 mV by 2.5 us after entry, and the slicer output toggles from 0.3 us on. Both tables come from the bench's deck at code 14 with more nodes saved (the second one with the record cut to 3 us). With tvcp or vcp on the test OTA's cascodes the two records agree within 1.5 mV on node 4.

The whole record at ss_hot on bdaa241, code 14:

| Figure | Value |
|---|---|
| start_us | 3.26 |
| v4_peak_mv | 58.0 |
| fosc_mhz | 4.305 |
| count | 177 |
| fc_pred_mhz | 10.147 |
| fc_meas_mhz | 10.164 |
| count_error_pct | 0.17 |

These come from the bench's own ss_hot deck (`signoff sim signoff/panflf.toml testmode --corner ss_hot --samples 0`) run by ngspice with the best-code search replaced by its result, code 14 and f3 = 10.602 MHz, as the search had found them in the same deck. The circuit, record and measurements are the bench's. The negr bench at tt (`signoff sim signoff/panflf.toml negr --corner tt --samples 0`) gives a ratio of 0.528, since no circuit file changes.

## Run time and memory

On bdaa241 the bench's first run at ss_hot still gave no value, because ngspice was stopped by the kernel's out-of-memory killer at 7.1 GB, 26 minutes in, before its record ended. With every OTA written one slice at a time, ngspice spent about 8 minutes expanding the netlist and about 50 s for each microsecond of the 26 us record. The filter now simulates merged OTAs (filter-sim-cost.md), and the bench keeps its record, its measurements and its time limit.

## Margin

The common-mode loop of nodes 4 and 5 in test mode is still positive. It holds on bdaa241 because the levels start at vref. The offsets of e682644 (74 and 101 mV) were enough to latch it at ss_hot, and we have not measured the least offset that does. More tail headroom at the slow corners (stack_headroom) lowers this loop's gain.
