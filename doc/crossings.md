# Crossings

Each block's shortest bench at the crossings of the specification's ranges, on the schematic.
Made by `make crossings` on commit 58a6338 with `signoff sim crossings/panflf.toml ac slice negr cmfb bias testmode --corner ss_cold_typ,ff_hot_low,tt_low,tt_high,ss_lowrc_cold,ss_lowrc_hot,ff_highrc_cold,ff_highrc_hot --samples 0 -j 6 --out build/crossings`;
this file is written by `python3 -m panflf.crossings`.

| Row | ss_cold_typ | ff_hot_low | tt_low | tt_high | ss_lowrc_cold | ss_lowrc_hot | ff_highrc_cold | ff_highrc_hot |
|---|---|---|---|---|---|---|---|---|
| bias_stability | 74.59 | 76.66 | 75.74 | 75.93 | 74.57 | 75.49 | 72.33 | 76.25 |
| cmfb_stability | 61.89 | 72.61 | 63.7 | 59.98 | 64.02 | 77.81 | 58.16 | 62.82 |
| cmfb_step | 68.5 | 107.5 | 76.5 | 60.5 | 79.5 | 361.5 | 74.5 | 67.5 |
| negative_conductance | 0.3945 | 0.33 | 0.4408 | 0.5683 | 0.3635 | 0.2532 | 0.6944 | 0.5041 |
| passband_ripple | 0.8151 | 0.6958 | 0.5639 | 0.8864 | 1.663 | 2.479 | 1.739 | 1.586 |
| ripple_supply | no value | no value | no value | no value | no value | no value | no value | no value |
| stack_headroom | no value | no value | no value | no value | no value | no value | no value | no value |
| stopband_attenuation | 52.42 | 48.53 | 49.19 | 49 | 48.61 | 49.08 | 51.28 | 51.18 |
| testmode_count | 0.01358 | 1.299 | 0.7613 | 0.8876 | 0.2436 | 1.083 | 2.686 | 2.501 |

## Verdicts

- passband_ripple, missed on the schematic: 2.478687 dB (at most 1) at ss_lowrc_hot; 8 values from 0.56388 to 2.4787, 4 outside
- stopband_attenuation, met on the schematic: 48.53292 dB (at least 40) at ff_hot_low; 8 values from 48.533 to 52.417
- testmode_count, missed on the schematic: 2.685892 % (at most 2) at ff_highrc_cold; 8 values from 0.013581 to 2.6859, 2 outside
- negative_conductance, met on the schematic: 0.694353 (at most 0.95) at ff_highrc_cold; 8 values from 0.25316 to 0.69435
- cmfb_stability, met on the schematic: 58.16 deg (at least 45) at ff_highrc_cold; 8 values from 58.16 to 77.81
- bias_stability, met on the schematic: 72.3304 deg (at least 45) at ff_highrc_cold; 8 values from 72.33 to 76.66
- cmfb_step, met on the schematic: 361.5 ns (at most 1000) at ss_lowrc_hot; 8 values from 60.5 to 361.5
- ripple_supply, not measured: 1 of 16 runs gave no value: at ff_hot_low vdd=1.9, ngspice: Error:  f3 equals what?., Error: meas failed due to missing token in; see build/crossings/spec/ac/ff_hot_low_vdd_1.9/run.log
- stack_headroom, missed on the schematic: -23.3528 mV (at least 50) at ss_lowrc_hot outpeak=-0.1 peak=0.1 vincm=0.95; 32 values from -23.353 to 152.11, 8 outside
