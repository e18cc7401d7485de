# Tau spread over the cap corners from the MIM edge term

## Failure

With the capacitors calibrated at tt (taus within 0.08%), ff_cold read 1.05 dB of ripple and ss_hot 1.04 dB. Against node 5, the taus of nodes 1 to 4 fell by 0.47 to 0.76% at ff_cold and rose by 0.6 to 1.8% at ss_hot.

## Cause

The kit's MIM is C = Ca (w + dw) (l + dw), with dw 0.15 um at typical, 0.055 um at cap low and 0.245 um at cap high, besides Ca moving by 11%. A small cap therefore moves by more than a large one: over cap low the 10 um grounded parts lose 1.9%, C1 (15.4 um) 1.2%, the C2 array (23.8 um) 0.8% and C5 (59.6 um) 0.3%. That accounts for about half of the spread at ff_cold, since node 5's capacitance is almost all one large pair while nodes 1 and 2 are mostly small caps.

## Fix

Every node capacitor is now a count of the 9.53 um unit that the C2 array uses in the drawn cell, plus one small trim unit a side: C2 6 units a side, C1 2, C3 11, C4 12, C5 38, and one unit for each grounded part. The edge term then moves all five nodes alike, and the trim units carry at most 5% of a node. At ff_cold the taus moved by at most 0.15% against tt, and the ripple fell from 1.05 to 0.85 dB.

The rest of the spread follows each node's device share (about 16% of node 2's capacitance, 5 to 10% of nodes 3 to 5, and more on node 1 with its six OTA outputs). At ss_hot the devices' capacitance rises by about 5% more than the MIM's, and nodes 1 and 2 still sit 0.5 to 1.0% above node 5. The crossing of ff transistors with high passives at -20 C and 1.9 V shows the same share most clearly: `signoff sim crossings/panflf.toml ac --corner ff_highrc_cold` reads 1.40 dB (code 13), with node 1's tau 1.8% below the other four, which agree within 0.3%. Node 1's device share is therefore about 20 points above the others. Matching the shares kind by kind needs node 1's output junctions made smaller (the fingered drains share their diffusions, which takes about 1% of node 1's tau in a scratch run) and dummy junctions and input ports on the other nodes, and is not done yet.

The supply shows which kind it is. At ss_cold the ripple is 0.91 dB at 1.7 V and 1.34 dB at 1.9 V, and at 1.9 V node 1's tau sits 0.8% below nodes 3 to 5. The PMOS cascode drains on an output are reverse-biased by vdd less the 1.0 V common mode, so their junction capacitance falls as the supply rises, and node 1 carries six OTAs' worth of them. The dummies that match the shares should therefore be PMOS drain junctions on the n-well at vdd, so that they follow the supply as well as the corner.
