# Crossings

Each block's shortest bench at the crossings of the specification's ranges, on the schematic.
Made by `make crossings` on commit b6c6872 with `signoff sim crossings/panflf.toml ac negr cmfb bias testmode --corner ss_cold_typ,ff_hot_low,tt_low,tt_high,ss_lowrc_cold,ss_lowrc_hot,ff_highrc_cold,ff_highrc_hot --samples 0 -j 6 --out build/crossings`;
this file is written by `python3 -m panflf.crossings`.

| Row | ss_cold_typ | ff_hot_low | tt_low | tt_high | ss_lowrc_cold | ss_lowrc_hot | ff_highrc_cold | ff_highrc_hot |
|---|---|---|---|---|---|---|---|---|
| bias_stability | 71.99 | 76.4 | 74.18 | 72.71 | 73.64 | 75.76 | 65.93 | 74.34 |
| cmfb_stability | 95.72 | 98.7 | 91.04 | 81.75 | 104.6 | 115.4 | 76.07 | 81.71 |
| cmfb_step | 436.5 | 322.5 | 384.5 | 316.5 | 446.5 | 628.5 | 273.5 | 92.5 |
| negative_conductance | 0.2469 | 0.2715 | 0.3275 | 0.3754 | 0.2431 | 0.1815 | 0.4107 | 0.3629 |
| passband_ripple | 0.5326 | 2.488 | 0.6401 | 0.7667 | 1.296 | 23.94 | 1.063 | 1.091 |
| ripple_supply | no value | no value | no value | no value | no value | no value | no value | no value |
| stopband_attenuation | 48.33 | 48.62 | 48.75 | 47.92 | 45.76 | 48.21 | 49.73 | 50.01 |
| testmode_count | 100 | 100 | 100 | 100 | 100 | 100 | 100 | 100 |

## Verdicts

- passband_ripple, missed on the schematic: 23.93871 dB (at most 1) at ss_lowrc_hot; 8 values from 0.53257 to 23.939, 5 outside
- stopband_attenuation, met on the schematic: 45.76189 dB (at least 40) at ss_lowrc_cold; 8 values from 45.762 to 50.011
- testmode_count, missed on the schematic: 99.99999 % (at most 2) at ff_hot_low; 8 values from 100 to 100, 8 outside
- negative_conductance, met on the schematic: 0.410747 (at most 0.95) at ff_highrc_cold; 8 values from 0.18146 to 0.41075
- cmfb_stability, met on the schematic: 76.0681 deg (at least 45) at ff_highrc_cold; 8 values from 76.068 to 115.44
- bias_stability, met on the schematic: 65.9321 deg (at least 45) at ff_highrc_cold; 8 values from 65.932 to 76.398
- cmfb_step, met on the schematic: 628.5 ns (at most 1000) at ss_lowrc_hot; 8 values from 92.5 to 628.5
- ripple_supply, missed on the schematic: 23.93871 dB (at most 1) at ss_lowrc_hot vdd=1.7; 16 values from 0.53257 to 23.939, 7 outside
