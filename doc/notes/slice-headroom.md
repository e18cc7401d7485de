# Slice headroom at the slow corners

The stack of one slice, from the bottom: the centre-fed tail, half the degeneration (about 105 mV at tt), the LVT pair, the NMOS cascode whose gate line comes from casbias, then the PMOS cascode and the degenerated load. The table gives the least vds - vdsat over both sides and all active groups of one OTA at code 7, from `signoff sim signoff/panflf.toml slice --corner CORNER --at vincm=0.95,1.05 --at peak=0.1 --at outpeak=-0.1,0.1`. The peak is 0.1 V a side at the inputs and at the held outputs, which is full scale.

| Corner | Input common mode | Tail (mV) | Pair (mV) | NMOS cascode (mV) | PMOS cascode (mV) | Load (mV) |
|---|---|---|---|---|---|---|
| ss_hot | 0.95 V | 24 | 160 | 27 | 59 | 82 |
| ss_hot | 1.05 V | 102 | 70 | 28 | 59 | 82 |
| ss_cold | 0.95 V | 80 | 137 | 170 | 211 | 48 |
| ss_cold | 1.05 V | 162 | 48 | 171 | 211 | 48 |

At ss_hot the tail and the NMOS cascode fall below the 50 mV we want. Both came when the R_D lengths were shortened by 4% to centre the trim, which raised the tail current from 9.2 to 10.6 uA a slice there: the centre node fell by 25 mV, and the larger drop across the casbias shift lifted the pair's drain to 0.72 V, which the output's low peak (0.9 V) then squeezes. The fix is to give back some of the shift (its res_high_po length, 75 um now) and to shorten the degeneration halves so the tail returns near 9.6 uA. The input OTA alone sees 0.95 V, so split tails for it would also clear the tail row, but it needs a second subcircuit (kit-netlist-if.md).
