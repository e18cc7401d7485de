# Bias: narrow long devices stop the simulator at ss

## Cause

At the ss corner the kit's bin for W 0.42 to 0.55 um and L 8 to 20 um (nshort_model.41 and pshort_model.41) has a negative Pclm. ngspice stops with a fatal parameter error as soon as such a device is in the netlist, so every figure of the run is lost. We met it with the start-up pull-up (pfet W 0.42 L 20) and the negr summing units (nfet W 0.42 L 18).

## Fix

Devices of that width are kept below L 8. The start-up pull-up is now two pfet W 0.42 L 7.5 in series, and the negr units are nfet W 0.6 L 18.3. Other blocks should avoid the bin too.
