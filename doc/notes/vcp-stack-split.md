# PMOS cascode line at the hot crossings

## Failure

At 85 C and 1.7 V the PMOS cascodes of every OTA left saturation. The slice bench read a cascode margin of 0.7 mV at tt_hot_low, -21 mV at ff_hot_typ, -59 mV at ss_lowrc_hot and -92 mV at ff_hot_low, while the loads under them kept 119 to 135 mV. At ss_cold it was the other way round, with the loads at 72.5 mV and the cascodes at 213 mV.

## Cause

vcp was one slice side of current through a copy of the OTA cascode over an LVT device in triode. The triode drop grows with I/mu, the loads' vdsat only with its square root, and the G loop raises the slice current wherever the resistors are low or it is hot (8.7 uA a tail at ss_cold, 17.9 uA at ss_lowrc_hot and ff_hot_low). So vcp fell further than the loads needed and took the headroom from the cascodes.

A replica that holds the load a fixed margin above its own vdsat does not fix it either. The stack between vdd and the output peak (vdd - 1.1 V less the load's degeneration drop) is shared by the two vdsats and the two margins, and their sum runs from 285 mV at ss_cold down to 60 mV at ss_lowrc_hot. A fixed load margin must be at least 50 mV for ss_cold and at most 30 mV for ss_lowrc_hot. What the corners need is a split of that sum, with the cascodes' sources falling as both vdsats rise.

## Fix

The copy of the OTA cascode (LVT W 8 L 0.5, diode-connected on the same one-side sink) now hangs from the tap of a res_high_po divider across the supply, about 27 and 166 kOhm. The tap sits at 0.86 vdd less the copy's current times the divider's 23 kOhm, and the OTA cascodes' sources follow it through the matched VSG. The resistor term tracks the vdsats, because the G loop holds the slice current at a multiple of 1 / R. The ratio and the 23 kOhm were chosen over the 19 corners of build/scratch/corners.toml, and a larger resistance gives the cascodes more at the cold corners at the loads' expense. The line stays open loop: it needs no start-up path and has one operating point.

The divider adds 8.5 uA at tt (bias bench idd_ua 133.84 to 142.37 uA). Nothing outside bias_core changed.

## Figures

Least vds - vdsat in mV over the four combinations of vincm 0.95 and 1.05 V, 0.1 V input peak and -0.1 and 0.1 V output peak, from `signoff sim build/scratch/corners.toml slice --corner <all 19> --at vincm=0.95,1.05 --at peak=0.1 --at outpeak=-0.1,0.1 -j 3 --samples 0`. The cascode and load columns are code 7, and the stack column is the least of tail, NMOS cascode, PMOS cascode and load at codes 0, 7 and 15.

| Corner | PMOS cascode before | Load before | PMOS cascode after | Load after | Stack before | Stack after |
|---|---|---|---|---|---|---|
| tt | 188.8 | 114.1 | 205.8 | 97.4 | 60.8 | 60.8 |
| ss_hot | 63.0 | 107.5 | 101.6 | 70.3 | 61.2 | 61.2 |
| ss_cold | 212.7 | 72.5 | 190.2 | 94.7 | 72.5 | 94.7 |
| ff_cold | 299.6 | 124.5 | 301.0 | 123.1 | 77.2 | 77.2 |
| ss_cold_typ | 184.2 | 75.9 | 177.9 | 82.1 | 75.9 | 82.1 |
| ff_hot_typ | -21.3 | 135.3 | 46.9 | 74.0 | -21.4 | 17.3 |
| tt_low | 91.0 | 106.6 | 121.0 | 77.5 | 74.9 | 74.9 |
| tt_high | 286.6 | 120.2 | 290.4 | 116.5 | 49.5 | 49.5 |
| ss_lowrc_cold | 142.5 | 81.3 | 159.1 | 64.9 | 51.9 | 51.9 |
| ss_lowrc_hot | -58.8 | 118.6 | 35.1 | 37.7 | -58.8 | -23.4 |
| ff_highrc_cold | 369.7 | 114.7 | 331.9 | 152.1 | 106.0 | 106.0 |
| ff_highrc_hot | 219.3 | 151.4 | 240.0 | 131.0 | -44.8 | -44.8 |
| tt_hot_low | 0.7 | 122.6 | 64.2 | 63.9 | 0.7 | 42.1 |
| tt_hot_high | 197.0 | 141.8 | 235.1 | 104.3 | -34.7 | -34.7 |
| ff_hot_low | -91.5 | 131.6 | 6.7 | 53.1 | -91.5 | 4.7 |
| ff_hot_high | 107.5 | 168.5 | 181.3 | 96.5 | -75.5 | -75.5 |
| ss_cold_high | 406.8 | 83.9 | 357.9 | 132.6 | 83.9 | 106.8 |
| ss_hot_high | 258.9 | 121.6 | 271.3 | 109.3 | 12.1 | 12.1 |
| ff_cold_low | 103.8 | 110.9 | 131.5 | 84.0 | 84.2 | 84.0 |

Every cascode and load margin is at least 50 mV at ss_hot and ss_cold and at least 30 mV at the other corners, except at ff_hot_low. The stack_headroom row reads 61.2 mV at ss_hot (the tail, unchanged) and 94.7 mV at ss_cold. The negative stack figures that remain come from the tails and the NMOS cascodes, not from vcp.

| Bench | Figure | Corner | Before | After |
|---|---|---|---|---|
| bias | pm_deg | tt, ss_hot, ff_hot_low | 75.88, 75.39, 76.79 | 75.88, 75.39, 76.79 |
| bias | idd_ua | tt, ss_hot, ff_hot_low | 133.84, 119.25, 190.59 | 142.37, 126.11, 199.29 |
| startup | settle_us | tt, ss_hot, ss_cold | 3.00, 4.07, 3.38 | 2.93, 3.96, 3.32 |

The slice's native gain moves with the loads' VSD: it falls from 359 to 324 at ss_hot and from 269 to 253 at tt_hot_low, and rises from 406 to 453 at ss_cold. The bias bench's own vcp_margin_mv falls to 41.6 mV at ss_hot and 20.2 mV at ff_hot_low. That bench drives its loads from its own load line (lineon 0.455 V against lp0 0.487 V at ss_hot), so its loads carry about 15% more current than the slice bench's.

## Open

ff_hot_low keeps 6.7 mV on the cascodes and 53.1 mV on the loads. Its stack sum is 60 mV, so 30 mV each needs the split within 1 mV. At the same current and temperature the cascodes' sources sit about 23 mV lower at ff than at ss (ss_lowrc_hot reads 35.1 and 37.7 mV), and no width of the copy or ratio of the divider moves one corner without the other. The room must come from the stack itself, for example a smaller degeneration drop or a lower vdsat in the loads (a wider load), which is outside bias_core.

The margins are nominal. Mismatch between the copy and the OTA cascodes and between the divider halves was not simulated. Neither was the whole filter's operating point.
