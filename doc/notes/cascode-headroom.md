# Load cascodes left the loads in triode

With regular-threshold PMOS cascodes at W/L 3/0.5, vcp had to sit near 0.15 V and
the loads' VSD was 0.17 to 0.47 V. The short loads lost current in triode, and
groups with different cascode sizes carried different currents per slice.

Fix: LVT cascodes in the OTA, the share master and the load replica, with vcp near
0.5 V at typical, which leaves each load about 0.65 V.
