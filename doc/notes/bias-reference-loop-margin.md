# Bias: reference loop phase margin

## Cause

The first reference loop used the same symmetrical OTA as the G loop, with a plain input pair. Its loop gain crossed unity at 11.7 MHz, above the pole of the R_D and R_B stack near 4 MHz, and the loop-break run gave 20.7 deg of phase margin at tt.

## Fix

The reference amplifier now has split tails with about 460 kOhm of res_high_po between the sources, which cuts its transconductance about sevenfold. The crossover moved to 2 MHz and the margin to 77 deg at tt, and it stays above 75 deg at ss_hot, ss_cold and ff_cold.
