# Disabled slices leak across the outputs

A group whose tail is off still has its pair gates on the input and its drains on
the outputs, with the sources floating and joined by the degeneration resistor. The
two pair devices conduct weakly in series, a conductance across the outputs. The
inactive test OTA on node 4 adds about 0.006 G of loss there (3.9 mrad at cutoff).

Not fixed yet. Pulling the sources of a disabled group to vdd needs an enable line
for every group and a switch on the source node. It is listed in signoff/pending.
