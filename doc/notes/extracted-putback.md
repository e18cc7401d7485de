# Filter on the extracted integrator cells

## Failure

With the layout key set for integ, integ_n1 and integ_n4 and the node wire loads
removed, the whole filter read 13.2 dB of ripple at tt (ac bench, code 8) and 10 to
15 dB over eight mismatch samples. The capacitors had not been calibrated for the
extracted cells.

## What was measured

Effective taus and net phase at 10 MHz, code 7, tt (scratch deck writing u, v1 to
v5 for `python3 -m panflf.integrators`), on the same commit:

| Node | tau, schematic | tau, extracted | phase, schematic | phase, extracted |
|---|---|---|---|---|
| 1 (integ_n1) | 0.969 | 1.045 | -4.5 mrad | -5.4 mrad |
| 2 (integ) | 0.969 | 1.089 | -3.7 mrad | -11.0 mrad |
| 3 (integ) | 0.967 | 1.013 | -1.3 mrad | -6.8 mrad |
| 4 (integ_n4) | 0.967 | 1.009 | -1.1 mrad | -6.5 mrad |
| 5 (integ) | 0.967 | 0.981 | -0.5 mrad | -4.9 mrad |

The tau spread of 11% is the cell's wiring (about 350 fF on each output, 146 fF of
it between the outputs), which the capacitors beside nodes 1, 3, 4 and 5 and the
C2 trim unit can take out. The phase is not: every drawn cell adds 4 to 7 mrad of
lead, against a budget of 0.5 mrad.

## Cause, as far as found

The extraction holds no capacitance between the cell's inputs and outputs. Each
input does couple about 9 fF of wiring to its own pair's drains, an uncancelled
gate-drain feedthrough worth about 2 mrad, and about 5 fF to its own sources. That
leaves 2 to 5 mrad unexplained on the cells with one OTA, while integ_n1, whose
common-mode loop is six times larger, adds only 0.9 mrad. The common-mode loop's
followers and its asymmetric output wiring (outp and outn differ by 6 fF) are the
next suspects.

## Fix

Not done. The put-back stays listed in signoff/pending, and every filter row runs on
the schematic cells until the cell's own phase is within budget and the capacitors
are calibrated on the extracted cells.
