# negr tail: width alone could not reach the ratio

## Cause

The cascodes raised the native node gain from 95 to about 870 at tt, ninefold rather than the threefold that was planned. With the negr tail unchanged (W 1.13 L 4) the ratio g_neg / g_out read 8.0 on node 2. A ratio near 0.65 needs about 1/12 of that current, but the narrowest width, 0.42, gives only 1/2.7, and W 0.42 to 0.55 above L 8 has a negative Pclm at ss.

## Fix

The tail is two W 0.6 devices in series (L 20 and L 16) on the same vng line. The negr bench reads a ratio of 0.63 at tt and 0.92 at ff_cold on node 2. The ratio now spreads by 1.5 over the corners, because the cascoded nodes' output conductance no longer follows the trim current while the negr current does.
