# Operating point at 1.7 V

## Failure

At 1.7 V (ss_cold, and tt and ff_cold at 1.7 V) the whole filter's operating point failed Newton, gmin and source stepping, and ngspice fell back to a transient operating point in up to 10 of the 10 operating points of an ac run. The ss_cold ac runs took over four minutes.

## Cause

The G amplifier's input pair had regular pfet diodes above it. At ss_cold and 1.7 V their VSG of about 1.23 V left the pair's drains at 0.47 V, only 0.18 V above its sources. When tn0 is loaded, the loop raises replican to source the current, and 30 mV more put the pair in triode. The amplifier then lost its gain and the generator jumped to a second state, in which the replica outputs sit near 1.5 V and the start-up follower holds tn0 about 60 mV low. With a DC sink on tn0 of the generator alone, the jump came at these loads:

| Corner, 1.7 V | Regular diodes | LVT diodes |
|---|---|---|
| ss_cold | 1.42 uA | none, gradual above 6.5 uA |
| tt | 4.66 uA | none, gradual above 7.7 uA |
| ff_cold | 2.42 uA | none up to 8 uA |

At DC the filter takes no current from tn0, but during gmin stepping every node reached from the bias lines through the test switches' pass gates adds its gmin to them. Those loads were enough to fold the generator's solution, and dynamic gmin stepping stalled at 5.75e-8 S. When the filter saw the bias lines through buffers, the whole filter converged. The generator alone converged in either case, which is why benches/bias.sp never showed it.

## Fix

The G amplifier's pfet diodes, turn-around device and output sources are now pfet_01v8_lvt at the same size. The operating point now converges by dynamic gmin stepping at every corner and supply of the ac bench, without the transient fallback. At ss_cold the node voltages agree with the old transient operating point within 0.05 mV on tn0, 0.15 mV on vcp and 0.6 mV on the signal nodes, and the bias bench's figures are unchanged within 0.1%. Plain Newton still does not converge for the whole filter at any corner.
