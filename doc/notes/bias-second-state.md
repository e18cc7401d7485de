# Second operating point of the bias lines at ss_hot and 1.9 V

## Failure

`signoff sim signoff/panflf.toml ac --corner ss_hot --at vdd=1.9` stops with "f3 equals what?": the best-code search reads no -3 dB crossing between 0.85 and 1.15 of the target at code 14, while code 15 crosses at 10.97 MHz.

## Cause

At code 14 the operating point lands on a second state of the bias lines. A scratch deck that sets the code and prints the operating point (commit aaa16cf) reads:

| Code | tn0 (V) | vcp (V) | vnf (V) | lp0 (V) | Node levels from vref (mV) |
|---|---|---|---|---|---|
| 13 | 0.633 | 0.921 | 0.862 | 0.689 | +3 to +8 |
| 14 | 0.816 | 0.193 | 0.064 | 0.266 | +79 to +576 |
| 15 | 0.633 | 0.921 | 0.863 | 0.689 | +3 to +9 |

In that state every tail and load runs far above its current, the cascode line sits near ground and the clamp line is off. A 1 us supply ramp at the same corner and code settles to the right state (tn0 0.633 V, vcp 0.919 V), so power-up does not reach it.

With the NMOS cascode line of vcn-threshold-step.md the solver finds the same kind of point at 85 C and 1.9 V: at tt (code 8) tn0 0.714 V and vcp 0.494 V, at ff with low passives (codes 8 and 9) tn0 0.78 to 0.80 V and vcp 0.25 to 0.29 V, with the G loop's replica outputs 90 mV apart, against tn0 0.633 to 0.639 V and vcp 0.987 to 1.018 V at codes 7 and 14. A 10 us transient started from the point at ff, code 8 ends at tn0 0.639 V and vcp 1.018 V, the normal state, so the point is not stable: the filter cannot stay there, but an ac analysis linearised about it reads a dead output (-37 dB at 100 kHz), and the best-code search then gives no value (scratch decks build/scratch/opcheck.sp and opstab.sp, not committed).

## Fix

Not done. The rows whose runs give no value for this reason stay in the pending list. The likely fix is at the bias lines, a limit on the cascode line's sink so that the point does not exist, or at the benches, an operating point taken from a supply ramp.
