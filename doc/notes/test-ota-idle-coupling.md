# Idle test OTA pulled node 4 and node 5 apart

## Failure

With the new slice the integrator phases at tt read -5.2 mrad on node 4 and +6.1 mrad on node 5, and +10 mrad on node 5 at ss_hot, against about 0.1 mrad on both with the test OTA's outputs disconnected. With its inputs tied to vref instead, nothing changed, so the fault sat on the output side.

## Cause

The test OTA's common-mode share took the live node-4 line (lc4) in normal mode. With its tails off, the share's current had nowhere to go but node 4, so node 4's loop pushed int4's own share to the end of its range and the node's common mode drifted. This is also the 139 mV start-up offset of node 4 in the pending list. The test OTA's NMOS cascodes also stayed on from the shared vcn line and tied the idle pair's drains to node 4.

## Fix

The test network now passes lc4 to the test OTA's share (tlc4) and the cascode line to its cascodes (tvcn) only in test mode, and holds them at vdd and vss in normal mode. Node 4 reads -0.39 mrad and node 5 +0.11 mrad at tt. In test mode int4's own share still took lc4 with its tails off. integ_n4 now has a separate share port and int4's cascodes their own line, both switched the same way (testsw-share-split.md).
