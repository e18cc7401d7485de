# Slice headroom at the slow corners

The stack of one slice, from the bottom: the centre-fed tail, half the degeneration, the LVT pair, the NMOS cascode whose gate line comes from casbias, then the PMOS cascode and the degenerated load. The table gives the least vds - vdsat over both sides, both output peaks and all active groups of one OTA at code 7, from `signoff sim signoff/panflf.toml slice --corner CORNER --at vincm=0.95,1.05 --at peak=0.1 --at outpeak=-0.1,0.1`. The peak is 0.1 V a side at the inputs and at the held outputs, which is full scale. The degeneration halves are 19 um and the tail runs at 11.6 uA a slice at tt (thd-degeneration.md).

| Corner | Input common mode | Tail (mV) | Pair (mV) | NMOS cascode (mV) | PMOS cascode (mV) | Load (mV) |
|---|---|---|---|---|---|---|
| ss_hot | 0.95 V | 0.8 | 133 | 97 | 35 | 119 |
| ss_hot | 1.05 V | 75 | 42 | 99 | 35 | 119 |
| ss_cold | 0.95 V | 63 | 157 | 177 | 196 | 78 |
| ss_cold | 1.05 V | 145 | 68 | 179 | 196 | 78 |

Two devices miss the 50 mV row at ss_hot, and neither can be moved by the slice's own sizes.

The tail's drain is the centre node, 175 mV at ss_hot with 0.95 V in and the peak, and its vdsat is 172 mV. Only a larger W/L lowers vdsat at a fixed current: two tail fingers a slice gave 37 mV and three gave 50 mV. But every tn0 mirror (cmfb, clampbias, the cascode and negr lines of the bias generator, casbias, loadbias) is a W 4 or W 8, L 2 device sized against the W 8 tail, so each would have to grow with it. At two fingers without that, vcp and vcn moved and the excess phase at ss_hot changed by 3 mrad. The centre node itself is set by the pair's VGS and the degeneration drop.

The PMOS cascode's margin is vcp plus its threshold minus the output, so its width does not move it. At W 6 and W 5 (8 now) it read 36 and 34 mV at ss_hot while the load lost 17 and 27 mV. It needs about 20 mV more on vcp, which the load can spare at ss_hot (119 mV) and barely at ss_cold (78 mV).

A longer casbias shift gives the pair more at 1.05 V, but not evenly. At 94 um (89 now) the pair gained 6 mV at ss_hot while the NMOS cascode lost 19 mV at ff_cold. At 103 um the pair reached 58 mV at ss_hot, the NMOS cascode fell to 32 mV at ff_cold, and the excess phase spread at 10 MHz grew from 0.63 to 1.05 mrad, so the shift stays at 89 um.
