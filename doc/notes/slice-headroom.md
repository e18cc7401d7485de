# Slice headroom at the slow corners

The stack of one slice, from the bottom: the centre-fed tail, half the degeneration, the LVT pair, the NMOS cascode whose gate line comes from casbias, then the PMOS cascode and the degenerated load. The table gives the least vds - vdsat over both sides, both output peaks and all active groups of one OTA at code 7, from `signoff sim signoff/panflf.toml slice --corner CORNER --at vincm=0.95,1.05 --at peak=0.1 --at outpeak=-0.1,0.1`. The peak is 0.1 V a side at the inputs and at the held outputs, which is full scale.

| Corner | Input common mode | Tail (mV) | Pair (mV) | NMOS cascode (mV) | PMOS cascode (mV) | Load (mV) |
|---|---|---|---|---|---|---|
| ss_hot | 0.95 V | 62 | 119 | 106 | 82 | 108 |
| ss_hot | 1.05 V | 143 | 29 | 107 | 82 | 108 |
| ss_cold | 0.95 V | 107 | 127 | 199 | 224 | 74 |
| ss_cold | 1.05 V | 189 | 38 | 200 | 224 | 74 |

The first cut had 24 mV on the tail and 27 mV on the NMOS cascode at ss_hot. Its tail ran at 10.6 uA a slice there, after the R_D lengths were shortened to centre the trim. The degeneration halves are now 17.2 um long (19 before), which brings the tail to 9.6 uA at tt and 9.2 uA at ss_hot and lifts the centre node. The regular cascode at L 0.15 needs more gate voltage than the LVT, so the casbias shift is 89 um long (75 before), which holds the pair's drain near 0.65 V.

The pair itself keeps only 29 mV at ss_hot with the input at 1.05 V and its peak. A longer shift would give the pair more, at the NMOS cascode's expense, which has about 50 mV to spare at ss_hot.
