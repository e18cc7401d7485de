# Common-mode offsets of the busy nodes

## Failure

The startup bench at tt ends with the common-mode levels at +45.4, -16.2, -1.9, +9.4 and -8.6 mV from vref on nodes 1 to 5 and +50.2 mV on the output, against a 50 mV band. Before the finger counts were written the extracted cell sat at 1.6 V, and the schematic's node 4 at 139 mV.

## Cause

The nodes with one OTA sit within 17 mV. Node 1 carries six OTA outputs and the output node four, and each OTA's fixed loads run a little stronger than its tails, because the loadbias replica's tail sits at about 0.6 V against 0.26 V at the slices' centre node. The common-mode loop steers about a fifth of the load current with a finite gain, so the offsets add on the busy nodes.

## Fix

Not done yet. The replica tail in loadbias.sp should see the slices' centre-node voltage (a drain held by a copy of the degeneration drop), or the fixed loads should give up part of their current. The one-OTA nodes sit on both sides of vref, so the step has to be measured on the busy nodes and kept small.
