# Slicer without hysteresis

The test-mode slicer is a plain two-stage comparator on node 5. ngspice devices are
silent in transient, so the testmode bench counts clean edges, but on silicon noise
near each zero crossing could give extra edges and a high count. Hysteresis of a few
millivolts against the 50 mV swing on node 5 is the fix; it is not in the first cut.
