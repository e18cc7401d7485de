# Support rows shorted to their tap

The first LVS run of the second cut found fr, pbias and the clamp's hp on vss or
vdd. In every support row the leftmost device or resistor had a terminal leaving
downwards, and its met1 stub ran through the met1 pad at the left end of the row's
tap, 0.5 um to its left.

Fix: each support row's tap starts 2 um left of its first part, so the tap's pad
and its own stub stay clear of the first column. The OTA bands already started
their slices 2 um in.
