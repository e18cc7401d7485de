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

In that state every tail and load runs far above its current, the cascode line sits near ground and the clamp line is off. A 1 us supply ramp at the same corner and code settles to the right state (tn0 0.633 V, vcp 0.919 V), so power-up does not reach it. Whether the state holds in a transient started from it, and so whether a supply disturbance could reach it, has not been checked.

## Fix

Not done. The ripple_supply row stays in the pending list with this reason. The likely fix is at the bias lines: a start-up path that cannot hold the high-current state, or a limit on the cascode line's sink.
