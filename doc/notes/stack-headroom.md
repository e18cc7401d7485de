# Stack headroom at the slow corners

The stack_headroom row asks for 50 mV of vds - vdsat on every tail, cascode and load of one OTA at ss_hot and ss_cold, with the inputs at 0.95 and 1.05 V common mode and 0.1 V peak and the held outputs at 1.0 V and 0.1 V peak. We aimed for 60 mV on every device of the stack, the pair included. Three devices fell short at ss_hot: the tail at 0.95 V, the pair at 1.05 V and the PMOS cascode at either common mode.

## Cause

The tail's drain is the centre node, 0.19 V at ss_hot with 0.95 V in and the peak, and a W 8 L 2 tail at 10.4 uA has a vdsat of 166 mV. Only a larger W/L lowers it, and every device that mirrors a tail line was sized against the W 8 tail, so the tail cannot grow alone (slice-headroom.md).

The pair's margin follows vcn. In casbias the W 4 L 2 PMOS that feeds the cascode copy had a vdsat near 0.27 V at ss_hot but only 0.15 V below vdd, so it ran in triode and gave the copy 78% of its current. vcn sat 0.05 V below tt, and a longer shift resistor mostly pushed the mirror deeper into triode: 8 um more raised vcn by 12 mV.

The PMOS cascode's margin is vdd less the output, the triode drop, the VSG difference between the bias copy and the OTA cascode, and the cascode's vdsat. Both vdsats and the triode drop grow at ss_hot, so the cascode had 52 mV at ss_hot while the load had 118 mV, and at ss_cold the cascode had 207 mV while the load had only 78 mV.

## Fix

- The slice tail is two fingers of W 8 L 2. Every device on a tail line is doubled the same way, as fingers of its old width at the same length, so each carries its old current at the lower tn0. The negr units are the exception: at L 9.2 their two fingers gave 7% more g_neg, since a long device does not follow the L 2 tails as tn0 falls, so they are L 9.6.
- The casbias PMOS mirror is four fingers of W 4 L 2, and the shift is 84 um instead of 89 um. vcn rises by 41 mV at ss_hot, 5 mV at ss_cold and 16 mV at tt, and falls by 18 mV at ff_cold.
- The cascode line's copy is W 5 instead of W 3, which gives the PMOS cascodes 8 mV more at ss_hot and takes 5 mV from the loads at ss_cold.

| Block | Device | Was | Now |
|---|---|---|---|
| ota_group.sp (ota_slice) | xtail | W 8*slices, nf 1 a slice | 2 fingers of W 8*slices a slice, L unchanged |
| bias.sp | xcassink | W 4 L 2 | W 8 L 2, nf 2 |
| bias.sp | xnegunit1 to xnegunit32 | W 0.6 L 9.2 | W 1.2 L 9.6, nf 2 |
| bias.sp | xcascode | W 3 L 0.5 | W 5 L 0.5 |
| casbias.sp | xsink1, xsink2, xrefsink | W 4 L 2 | W 8 L 2, nf 2 |
| casbias.sp | xrefdiode, xsource | W 4 L 2 | W 16 L 2, nf 4 |
| casbias.sp | xshift | W 0.35 L 89 | W 0.35 L 84 |
| cmfb.sp | xsinkp, xsinkn, xsinkr | W 4 L 2 | W 8 L 2, nf 2 |
| cmfb.sp | xpbsink | W 8 L 2 | W 16 L 2, nf 2 |
| loadbias.sp | xcentail | W 8 L 2 | W 16 L 2, nf 2 |
| loadbias.sp | xgatesink | W 4 L 2 | W 8 L 2, nf 2 |
| loadbias.sp | xtail | W 16 L 2, nf 2 | W 32 L 2, nf 4 |
| clampbias.sp | xbuftail | W 8 L 2 | W 16 L 2, nf 2 |
| clampbias.sp | xbasesink, xpsink, xfolknees, xfoltargets, xamptail | W 4 L 2 | W 8 L 2, nf 2 |
| testsw.sp | xboostt1, xboostt2, xslicet, xslice2n | W 4 L 2 | W 8 L 2, nf 2 |
| testsw.sp | xlossat1, xlossat2, xlossbt1, xlossbt2 | W 9.5 L 2 | W 19 L 2, nf 2 |
| benches/bias.sp | xlinetail | W 16 L 2 | W 32 L 2, nf 2 |

The drawn cells in layout/integ.py still hold the old sizes.

## Figures

The margins are the least over both output peaks and all active groups at code 7, in mV, from `signoff sim signoff/panflf.toml slice --corner ss_hot,ss_cold --samples 0 -j 3` at bdaa241 (before) and d2ac7de (after).

| Corner | Input common mode | Tail | Pair | NMOS cascode | PMOS cascode | Load |
|---|---|---|---|---|---|---|
| ss_hot, before | 0.95 V | 22.3 | 128.8 | 106.5 | 52.5 | 118.1 |
| ss_hot, after | 0.95 V | 61.2 | 161.9 | 72.7 | 63.0 | 107.5 |
| ss_hot, before | 1.05 V | 100.3 | 38.7 | 108.5 | 52.5 | 118.1 |
| ss_hot, after | 1.05 V | 142.3 | 72.1 | 73.8 | 63.0 | 107.5 |
| ss_cold, before | 0.95 V | 79.1 | 149.1 | 189.4 | 206.8 | 78.3 |
| ss_cold, after | 0.95 V | 105.1 | 152.7 | 185.8 | 212.7 | 72.5 |
| ss_cold, before | 1.05 V | 161.4 | 60.4 | 190.5 | 206.8 | 78.3 |
| ss_cold, after | 1.05 V | 187.7 | 64.1 | 186.8 | 212.7 | 72.5 |

The row's figure (tail, cascodes and loads) goes from 22.3 to 61.2 mV. Under the same full-scale conditions the least NMOS cascode margin goes from 73.4 to 60.8 mV at tt and from 62.1 to 77.2 mV at ff_cold, so the least over the four corners stays near 61 mV. The shift length sets that balance between the pair at ss_cold and the NMOS cascode at tt.

At the slice's quiescent point (`--at vincm=1.0 --at peak=0 --at outpeak=0`, same commits):

| Corner | G before (uS) | G after (uS) | Noise before (pA/rtHz) | Noise after (pA/rtHz) | Native gain before | Native gain after | Excess phase before (mrad) | Excess phase after (mrad) |
|---|---|---|---|---|---|---|---|---|
| tt | 324.17 | 324.46 | 4.008 | 4.006 | 477 | 466 | 0.11 | 0.21 |
| ss_hot | 278.80 | 279.45 | 4.074 | 4.072 | 383 | 386 | 0.72 | 0.80 |
| ss_cold | 296.27 | 296.43 | 3.437 | 3.434 | 477 | 461 | 0.47 | 0.43 |
| ff_cold | 383.11 | 383.21 | 4.004 | 4.001 | 471 | 466 | -0.18 | -0.33 |

The native gain falls by up to 3.3% (ss_cold) because the loads lose 5 mV of VSD there, and the excess phase spread over these corners grows from 0.90 to 1.13 mrad.

The other benches at bdaa241 (before) and at this change (after), each with `--samples 0 -j 3`:

| Bench | Figure | Before | After |
|---|---|---|---|
| negr, tt | ratio_2_c0, ratio_2_c7 | 0.528, 0.524 | 0.532, 0.527 |
| negr, ff_cold | negative_conductance row | 0.669 | 0.673 |
| cmfb, tt | pm_deg, step_settle_ns | 70.4, 82.5 | 68.6, 89.5 |
| ac, tt | ripple_db, fc_mhz | 0.670, 9.835 | 0.616, 9.839 |

The cmfb and ac figures were printed at d2ac7de, before the negr units went from L 9.2 to L 9.6. The node capacitors were not recalibrated. The cmfb bench then opened each loop with a voltage injection alone, which read node 1's margin about 23 deg high (cmfb-node1-crossover.md).
