# OTA native gain is 95, not 250

The plan asked for a native node gain of 250 from an uncascoded LVT pair near 1 um.
With source degeneration the node gain is the pair's own gm/gds, whatever the
degeneration factor, and the kit's nfet_01v8_lvt gives gm/gds of about 80 at L = 1 um,
125 at 2 um and 165 at 4 um (gm/ID near 11, VDS 0.6 V). The first OTA measured a
node gain of 95 at typical.

Fix: the negr units carry more of the load. They are biased to 0.85 of the output
conductance at typical instead of 0.7, which gives node 2 a gain of about 520. The
window to the 0.95 limit is therefore narrow over corners. A longer pair or an NMOS
cascode would restore the plan's margin and is the next step if the corners miss.
