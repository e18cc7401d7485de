# Bias: slow start of the G loop

## Cause

After the 1 us supply ramp the reference loop ran within a microsecond, but tn0 had reached only 0.37 V after 40 us at tt. With the tails still off, the injection drove both replica outputs to vdd, outside the input range of the G amplifier, and the amplifier could only slew the 30 pF or more on tn0 at about 1 uA.

## Fix

An nfet follower from the strong replica output to tn0 lifts the tail line while the replica outputs are near vdd. Running, it sits about 0.3 V below threshold. The G amplifier's output mirrors are now 1:4, so it slews at about 9 uA, with a resistor between its split tails to keep its transconductance where it was. In a supply-ramp run every bias line settles within 0.5% by 3.4 us from the start of the ramp at tt, ss_hot, ss_cold and ff_cold at code 7, and by 4.0 us at code 15.
