# Operating point at ss_cold

At ss_cold the whole filter's operating point does not converge by gmin or source
stepping, and ngspice falls back to a transient operating point (the sign-off notes
it for ac, trim, thd, testmode and overload). The figures there agree with the other
corners, and the filter has no latch in normal mode, but a node set for the bias and
common-mode lines, or a gentler start-up path, should make the plain operating point
converge. Listed in signoff/pending until then.
