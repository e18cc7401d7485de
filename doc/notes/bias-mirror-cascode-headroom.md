# Bias: pass cascode in triode at the fast, hot crossing

## Cause

The first cascode line for the pass and injection units was a regular pfet diode. The difference between its VSG and the LVT cascode's set the pass units' VSD, about 0.47 V at tt. The cascode drain sits at dtop, 1.075 V, so at 1.7 V only 0.6 V is left for both devices. In the crossing run at ff, 85 C, 1.7 V with low resistors, the pass VSD was still 0.51 V and the pass cascode went 86 mV into triode.

## Fix

The line now comes from a copy of the pass cascode at the same current density over an LVT device in triode (W 1, L 2.2), as the vcp line does for the OTA loads. The pass and injection units sit 78 to 118 mV above vdsat and the cascodes at least 94 mV above it, at tt, ss_hot, ss_cold, ff_cold and the four crossings that were run.
