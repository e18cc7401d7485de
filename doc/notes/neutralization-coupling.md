# Neutralization caps coupled the nodes

## Cause

The cascoded slice first lagged about 11 mrad at 10 MHz. The centre-fed tail had taken away the split tails' drain junctions on the sources, which used to cancel most of the lag that the pair's gate capacitance gives into the degeneration. Growing the OTA's input-to-output neutralization caps from 3.2 to 7.4 um cancelled it on the OTA bench, but in the filter the integrators' phase errors rose to 25 mrad (node 1) and 23 mrad (node 2). A cap C from node j to node j+1 returns C v(j+1) s = (C / tau) v(j) into node j, a negative conductance of C / tau, about 13 uS on node 1.

## Fix

Both cancellations now sit inside the slice. A MIM cap across the degeneration (1.78 um square a slice) puts a zero on the sources against the gate-capacitance lag, and cross caps from each input to the other pair's drain (0.6 um square a slice, 1 um least) cancel the gate-drain feedthrough. They end on the cascodes' low-impedance sources, so a driving node sees only capacitance. The OTA bench reads 0.05 mrad at tt and code 7, and the integrators' phase errors fell to between -2.5 and +2.3 mrad. The test OTA no longer needs its own setting, since its cross caps end on its own drains.
