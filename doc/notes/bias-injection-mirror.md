# Bias: injection mirror error moved G

## Cause

The G loop sets the slice transconductance through four pass units that inject 4 I_R into the replica. In the first version the replica's common mode came from an LVT follower alone and sat at 1.27 V, so the injection units had 0.3 V less VSD than the pass unit. Moving the common mode to 0.98 V changed the tail current by 1.7%, which showed that the mirror ratio, and so G, followed the replica's output level.

## Fix

The pass and injection units now have LVT cascodes on a shared line, which gives them equal VSD whatever the replica outputs do. A 2 uA level shift ahead of the follower puts the replica outputs between 0.86 and 1.05 V at tt, ss_hot, ss_cold and ff_cold.
