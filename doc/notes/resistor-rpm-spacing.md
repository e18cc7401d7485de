# Resistor rows broke rpm spacing

KLayout reported 35 rpm.2 errors (0.84 um least spacing) in each cell, between
neighbouring resistors of the degeneration and long resistor rows. The rows were
placed with the 1.5 um gap of the transistor rows, and each res_high_po carries
0.46 um of rpm on either side, which left 0.58 um between the markers.

Fix: resistor rows use a 0.9 um gap, so neighbouring rpm markers overlap and merge,
as the first cut's degeneration row did.
