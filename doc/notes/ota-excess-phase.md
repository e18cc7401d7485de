# OTA excess phase lag

The OTA lagged 4.9 mrad at 10 MHz, mostly gate-drain feedthrough of the pair.
Cross-coupled MIM capacitors from each input to the same-sign output cancel it
(3.2 um square at scale 1, leaving about 2.5 mrad). An OTA that is off in normal mode,
the test OTA, keeps only a 2 fF stub (neutral=0), because with its pair off the caps
would couple node 5 straight into node 4.
