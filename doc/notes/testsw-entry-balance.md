# Test entry: boost supply came on late

## Failure

The boost pair and the loss doublet draw 53 uA from node 4 in test mode. In the first version their PMOS supply was a mirror of a ttn0-fed diode inside testsw. At test entry in the whole filter, the sinks were on within 10 ns (their tail line ttn0 switches through a pass gate), while the mirror's gate line was still at 1.79 V 5 ns after the edge and reached its final 0.6 V only after about 300 ns. For that time node 4 had 53 uA more sink than source against under 1 pF of common-mode capacitance, and its common mode fell to 0.24 V within 100 ns.

## Cause

The supply mirror's gate line carries more than 1 pF and was driven by one tail unit (4.8 uA), while the sinks switch as fast as the pass gate. A mismatch of a few nanoseconds is already hundreds of millivolts on node 4's common mode.

## Fix

The supplies are now PMOS devices on tlp0, sized as 5.5 load units a side, and the tails stay on ttn0. Both lines switch through the same kind of pass gate at the same edge, together with the test OTA's own loads and tails. In the rig the common-mode share line of node 4 moves by 5 mV between normal and test mode, so the supplies match the sinks to a small fraction of the share's range.

The whole filter still failed at entry after this fix, and testsw-cmfb-bias.md has the remaining cause.
