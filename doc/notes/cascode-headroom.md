# Load cascodes left the loads in triode

With regular-threshold PMOS cascodes at W/L 3/0.5, vcp had to sit near 0.15 V and
the loads' VSD was 0.17 to 0.47 V. The short loads lost current in triode, and
groups with different cascode sizes carried different currents per slice.

Fix: LVT cascodes in the OTA, the share master and the load replica. The bias sets
vcp near 0.85 V at typical, which holds each load about 0.13 V above its vdsat and
leaves the outputs the most swing.
