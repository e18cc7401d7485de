# NMOS cascode line at 85 C and 1.9 V

## Failure

At 85 C and 1.9 V the NMOS cascodes of every OTA left saturation: the slice bench read -35 mV at tt_hot_high and -75 mV at ff_hot_high, while the input pairs under them kept 161 and 177 mV (`signoff sim build/scratch/corners.toml slice`, nine corners, vincm 0.95 and 1.05 V, 0.1 V input peak, -0.1 and 0.1 V output peak, commit 539b66a). At 1.7 V the same corners read 47 and 22 mV.

## Cause

vcn was one slice side of current through a res_high_po drop above a replica of the pairs' source, and a copy of the cascode on top. The drop is I R, and the G loop sets the slice current at a multiple of 1 / R that also rises with temperature, so the drop grew from 0.34 V at ss_cold to 0.61 V at ff_hot_high: the pairs' VDS grew with the current, and the cascodes lost what the pairs gained. The PMOS mirror that fed the copy ran in triode at every hot corner at 1.7 V (-25 to -75 mV) and starved the drop by up to 14%, which is why the 1.7 V corners read better than the 1.9 V ones.

## Fix

The drop is now a threshold step: a regular NMOS diode (W 0.5 L 1) up from the replica source and an LVT follower (eight fingers of W 20, L 1) down to the copy's source. The difference of the two thresholds is the step's fixed part, and the dense diode's overdrive the part that grows with current, so the step runs 0.34 V at ss_cold to 0.43 V at ff_hot_high. The follower's width sets the level; eight fingers of W 9, 12, 16, 24 and 32 were tried before W 20, which balances the pairs against the cascodes at ss_hot. The copy's mirror is now eight fingers of W 8 at L 1, near weak inversion, and keeps at least 58 mV at every corner. The line adds about 12 uA at tt.

## Figures

Least vds - vdsat in mV of the held OTA's base slice and one 4-slice trim slice at code 7 over the same four points, from a scratch deck with the slice bench's formulas (build/vcn, not committed), nine corners, after the fix:

| Corner | Pair before | NMOS cascode before | Pair after | NMOS cascode after | Copy mirror after |
|---|---|---|---|---|---|
| tt | 124.6 | 60.8 | 59.7 | 127.5 | 206 |
| ss_hot | 72.1 | 72.7 | 63.1 | 81.9 | 58 |
| ss_cold | 64.1 | 185.8 | 60.4 | 189.6 | 130 |
| ff_cold | 141.7 | 77.2 | 57.9 | 163.1 | 352 |
| tt_hot_low | 81.3 | 46.6 | 55.6 | 73.2 | 67 |
| tt_hot_high | 160.9 | -34.7 | 64.6 | 63.7 | 257 |
| ff_hot_low | 87.8 | 22.1 | 49.0 | 62.6 | 70 |
| ff_hot_high | 177.0 | -75.4 | 57.8 | 53.5 | 261 |
| ss_cold_high | 79.7 | 169.7 | 68.6 | 181.0 | 320 |

The tails are not set by this line. At ff_hot_low with 0.95 V input common mode and 0.1 V peak they keep 4.2 mV, and at ff_hot_high 10.8 mV: saturated, with little margin.
