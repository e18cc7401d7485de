# Operating point at ss_cold

At ss_cold the whole filter's operating point does not converge by gmin or source
stepping, and ngspice falls back to a transient operating point (the sign-off notes
it for ac, trim, thd, testmode and overload). The figures there agree with the other
corners, and the filter has no latch in normal mode. Listed in signoff/pending until
the plain operating point converges.

## What is known

The failure follows the supply more than the temperature. No corner converges by
plain Newton: every operating point of the filter needs dynamic gmin stepping, and
that stepping fails at 1.7 V except at ss_hot.

| Corner | 1.7 V | 1.8 V | 1.9 V |
|---|---|---|---|
| tt | 8 of 10 ac runs fall back | gmin stepping | gmin stepping |
| ss_hot | gmin stepping | | gmin stepping |
| ss_cold | 10 of 10 fall back | | gmin stepping |
| ff_cold | 7 of 10 fall back | | gmin stepping |

In a DC sweep of the supply at ss_cold every point from 1.9 V down needs gmin
stepping even from the last point, 10 mV away, and the stepping fails below 1.8 V.

With the bias generator's outputs (tn0 to tn8, vcp, vng) held by sources at their
ss_cold values in a scratch deck, the rest of the filter converges by dynamic gmin
stepping at ss_cold and 1.7 V, to the same node voltages. The clamp bias held at its
vnf, the node 4 test OTA removed, or the integrators' clamps removed each still fall
back. The cause therefore lies in the bias core, or in how its solution is reached
together with the filter's, although benches/bias.sp converges on the generator alone.

## Next steps

We look at the bias core's start-up paths (the kick on pmirror and the tn0 follower
from the replica) and at the G loop's replica nodes at 1.7 V, first with the bias
generator alone under the filter's loads on tn0 and vcp.
