# Load gate line too heavy for the common-mode loop

The first OTA had one load line per node, carrying the whole PMOS load (W 6, L 2 a
slice side). Node 1 has six OTAs, so its line carried about 20 pF of gate against a
master diode of about 100 uS, a pole near 1 MHz, far below the common-mode loop's
crossover.

Fix: loads are L 0.5 (W 3), and each OTA's load is split. Fixed loads on global lines
come from a replica (loadbias), switched by the trim like the tails. A share of 4.8
slices in the base group sits on the node's own line, which is all the cmfb drives.
