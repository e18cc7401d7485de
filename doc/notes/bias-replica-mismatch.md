# Bias: replica mismatch moves G

## Cause

A short mismatch run at tt (six seeds) spread the slice transconductance by 3.7% at one sigma, against under 1% in the plan. The plan counted only the offset of the replica's input pair, about 1.2% of the 150 mV V_D. Estimated from the kit's mismatch coefficients, the replica's own loads (W 3 L 0.5 a slice) add about 1.6%, because any difference between the two load currents adds to the injected 2 I_R. The replica's split tails add about 1.1% through the degeneration resistor, and the injection mirror about 0.4%.

## Fix

The replica's own loads are held off and two long loads (W 96 L 2) carry the side currents, which cuts their share to about 0.4%. Eight seeds now give 1.5% at one sigma. The pair and tail terms belong to the slice itself and remain, so the plan's figure is not met. A replica of sixteen slices would bring the total near 1.2% for about 80 uA more.
