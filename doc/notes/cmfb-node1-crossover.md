# Node 1's common-mode loop crossing over too high

## Failure

With a voltage and a current injected at each break and combined, one break at a time, the cmfb bench read node 1's common-mode loop at 43.66 deg (50.4 MHz) at tt, 51.83 deg at ss_hot, 44.90 deg at ss_cold and 36.95 deg (66.5 MHz) at ff_cold, against the 45 deg row. Node 2 kept 67.4 deg or more and the output 57.9 deg (`signoff sim signoff/panflf.toml cmfb --corner tt,ss_hot,ss_cold,ff_cold`, commit 286d68e, schematic).

The bench had read 65.1 deg at worst, from a series voltage source alone, with all three breaks driven in one run. The share master is diode-connected, and near crossover its impedance is close to that of the twelve share gates it drives, so the voltage injection alone left the share line's loading out and read node 1 about 23 deg high. Driving all breaks at once added the other loops' response through the shared bias lines: with both injections but all breaks in one run, node 1 read 57.7 deg at tt.

## Cause

Node 1's cmfb is scaled by six to serve six OTA share inputs, so its loop transconductance is six times node 2's, but node 1's common-mode capacitance is not six times node 2's. Its loop crossed over at 38 to 67 MHz against node 2's 21 to 37 MHz, where the share line's pole and the share devices' cascode poles take the phase.

## Attempts

Each on node 1's cmfb alone in a copy of the bench deck (build/w/tr, not committed), at tt and ff_cold:

1. Master, error tail and pair at twice the width (notas 12), so the share line's pole moves up by about 1.85: 47.1 and 41.2 deg. The share line's pole is not most of the lost phase.
2. A fixed sink beside the mirror carrying half of the master's current, with the error tail halved: 61.6 and 54.2 deg, 70.1 at ss_hot and 65.0 at ss_cold. The loop's DC gain halves with it, so node 1's level moved by up to 10 mV at the locked corners. At ff, 85 C, 1.7 V the ripple of the ranges rose from 1.343 to 1.819 dB with a 4.6 um sink, node 1 sitting higher and its PMOS cascodes keeping less; with 4.0 and 4.3 um the best-code search met the bias loop's unstable operating point (bias-second-state.md) and gave no value. Left out.
3. A lag-lead in the gate of the whole mirror output (R in series, R and C to ground, ideal parts): the loop crossed over at 21 to 32 MHz but kept only 35 to 47 deg, since the mirror's own gate capacitance behind the series resistor made a pole near 50 MHz.

## Fix

cmfb_n1 in ip/cmfb.sp, used by node 1 alone: the mirror's output is split in two halves of three 2 um fingers. One half takes its gate from the diode directly; the other through a res_high_po of the sense resistors' size (50.7 kOhm at tt) to six C2-sized MIM units (1.12 pF), a pole near 2.7 MHz. No current flows in the resistor, so at DC both halves mirror the error current as the whole output did, and the master's current, the loop's DC gain (29.1 dB at tt) and the node's level are as before. Above the pole the loop gain halves, and node 1 crosses over at 20 to 39 MHz. The integ_n1 cell draws the split mirror, the resistor in the long-resistor row and the six units in a row of their own above the sense bypass; `signoff run signoff/integ.toml` passes (DRC, LVS, PEX, its fault).

## Figures

`signoff sim signoff/panflf.toml cmfb --corner tt,ss_hot,ss_cold,ff_cold` on the schematic, before (commit 286d68e) and after:

| Corner | Node 1 before | Node 1 after | Node 1 crossover after | Node 2 | Output | Node 1 level before | Node 1 level after |
|---|---|---|---|---|---|---|---|
| tt | 43.66 deg | 67.54 deg | 28.6 MHz | 70.22 deg | 61.58 deg | -0.6 mV | -0.6 mV |
| ss_hot | 51.83 deg | 76.85 deg | 20.6 MHz | 74.15 deg | 66.37 deg | -4.1 mV | -5.0 mV |
| ss_cold | 44.90 deg | 67.29 deg | 25.3 MHz | 71.09 deg | 61.73 deg | -7.2 mV | -8.1 mV |
| ff_cold | 36.95 deg | 60.44 deg | 39.2 MHz | 66.91 deg | 57.70 deg | +0.8 mV | +1.7 mV |

The common-mode step settles in 95.5 ns at worst (ss_hot), against 131.5 ns before. The step's overshoot was not measured.

Ripple on the schematic after the fix (`signoff sim signoff/panflf.toml ac` at the four corners and both supplies, `signoff sim signoff/ranges.toml ac` at three crossings), against commit dec38bd:

| Run | Before | After |
|---|---|---|
| tt, ss_hot, ss_cold, ff_cold | 0.746, 0.641, 0.947, 0.776 dB | 0.746, 0.642, 0.946, 0.776 dB |
| ss_cold at 1.9 V | 1.186 dB | 1.184 dB |
| tt, 85 C, 1.7 V | 0.750 dB | 0.750 dB |
| ff, low passives, 85 C, 1.7 V | 1.343 dB | 1.355 dB |
| ss, high passives, -20 C, 1.9 V | 1.186 dB | 1.184 dB |

Not run: the loop broken in the whole filter, and the other filter rows, which CI runs.
