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

## Cause

The lead has two parts, found by deleting groups of C elements from a copy of the
extracted netlist and measuring the cell as a two-port at 10 MHz: a lead of the
cell's transconductance, and real conductance on its outputs. For node j with the
cell's G and normalised tau_j, an extra output conductance g adds g/(G tau_j) of
lead, so the same cell costs most on the short taus of nodes 2 and 1. The two parts,
put together this way, give the lead the filter showed on each node within 0.3 mrad
before the fix and 0.5 mrad after it.

The output conductance comes from the clamp. Each clamp gate (hp, hn) is the far end
of a 100 um res_high_po level shift, and the wiring on it closes an RC near 10 MHz
that takes real current from the output. The hp and hn tracks ran from their sinks
at the right end of support_n, 57 and 74 um away, through the spine beside each
other to the clamp pair and the level shifts, 56 fF of wiring in all. Deleting it
brings the output conductance from 1.27 uS back to 0.60 uS (schematic 0.58), and the
13 fF between hp and hn alone was 0.43 uS of it, since the differential signal sees a
coupling between the two gates twice.

The transconductance lead (1.52 mrad) is capacitance on the pair's sources. Each part
was deleted on its own, so they add only roughly:

| Part | mrad |
|---|---|
| source junction counted twice by the extraction | 0.85 |
| source wiring to vss (1.33 fF a source) | 1.0 |
| between sp and sn (0.36 fF in a slice, 0.29 fF across each column edge) | 0.88 |
| sources to the inputs, the other input's share over its own | 0.40 |
| drains' wiring, a lag | -1.57 |

The gate caps (xcrossp, xcrossn) have drain and source on one net. Magic then gives
the gate cap's source the diffusion of the whole source net (1.0585 um2, 9.04 um),
which already includes the pair's source column and the gate cap's drain column, so
each source carries 0.88 um2 and 7.2 um of junction twice. The drawing has exactly the
schematic's junction, so this part is in the signoff netlist only. With the gate
caps' areas set to their own columns and no wiring, the extracted cell reads 0.13
mrad against the schematic's 0.16.

## Fix

layout/integ.py, on the wiring only:

- The clamp sinks have a row of their own (clamp_sinks) between the clamp pair and
  the level shifts, one strip each with the drains towards the axis. The spine's hp
  and hn columns now span 10 um instead of 42, 1.6 um apart, and the hp and
  hn tracks in the channel above the clamp pair have a vss track between them, with
  outp nearest the pair so that its stubs stop short of the gate stubs.
- Neighbouring slices alternate their orientation, with each slice's image about
  the axis in the other one. The sources facing each other across a column edge are
  then of one side, and the 8.8 fF of sp to sn coupling across column edges becomes
  coupling within one side.

The wiring on hp and hn is 18.8 fF (2.1 fF between them), the cell is 215.2 by
272.3 um (integ) and signoff/integ.toml passes. Two-port of the cell at 10 MHz and
tt, code 7, outputs held at their level through 1 mOhm (the integ_cell bench's 100
Ohm turns the 240 fF of output wiring into 3 mrad of lag, which hides the lead):

| Cell | Phase of G | Output conductance |
|---|---|---|
| integ, schematic | 0.16 mrad | 0.583 uS |
| integ, before | 1.68 mrad | 1.267 uS |
| integ, after | 1.44 mrad | 0.714 uS |
| integ_n1, before | 1.68 mrad | 1.320 uS |
| integ_n1, after | 1.44 mrad | 0.735 uS |
| integ_n4, before | 1.68 mrad | 1.283 uS |
| integ_n4, after | 1.44 mrad | 0.717 uS |

Before is commit 933d928, after is 1122056; the extracted netlists are from
`signoff extract signoff/integ.toml integ integ_n1 integ_n4`. Put back into the
filter (scratch configuration with the layout key on all three cells and the node
wire loads removed, tausc deck at tt, code 7), the phases at 10 MHz in mrad:

| Cells | Node 1 | Node 2 | Node 3 | Node 4 | Node 5 |
|---|---|---|---|---|---|
| schematic | 0.62 | -4.26 | -1.76 | -1.47 | -0.67 |
| drawn, 933d928 | -3.75 | -9.62 | -5.02 | -4.44 | -2.78 |
| drawn, 1122056 | -1.74 | -6.63 | -3.59 | -3.11 | -2.05 |
| lead over the schematic, 933d928 | 4.37 | 5.36 | 3.26 | 2.97 | 2.11 |
| lead over the schematic, 1122056 | 2.36 | 2.37 | 1.83 | 1.64 | 1.38 |

Each row is `signoff sim signoff/scratch_x.toml tausc --corner tt --samples 0` (with
`--schematic` for the first) on a copy of the tree whose ip/panflf.sp uses integ_n1
and integ and has no wire loads, the phases from `effective_taus` of
panflf/integrators.py. The cells' own two parts predict 1.9, 2.0, 1.6, 1.5 and 1.4
mrad after the fix, and nodes 1 and 2 lead by 0.5 and 0.4 mrad more than that. The
coupling from each cell's outputs back to its inputs (1.2 fF against the schematic's
0.6 fF) puts a conductance on the node before the cell and accounts for about 0.2 and
0.15 mrad of it. The rest is not traced.

## What is left

Of the 1.28 mrad of transconductance lead that remains, 0.85 mrad is the
double-counted junction, so the drawn cell itself leads by about 0.43 mrad through its
source wiring. The output conductance is 0.13 uS over the schematic's, 0.12 uS of it
the remaining hp and hn wiring, worth 0.7 mrad at node 2 and 0.1 mrad at node 5.
Shorter source wiring would need a new slice floorplan. Wider gaps between a slice's
two gate caps or its two degeneration strips were tried: the first added lead, and the
second took off 0.08 mrad but splits the strips' rpm, so neither was kept.

A smaller gate cap would take the rest out in the schematic, and ip/*.sp is left as
it is. On the extracted integ, each 0.1 um off the gate caps' length (10% of their
area) moves the phase of G by -0.87 mrad. Cancelling the whole 1.28 mrad would take
the length from 1.0 to about 0.85 um (the 0.26 in xcrossp's and xcrossn's length
formula to 0.22). Cancelling the drawn part alone, if the signoff netlist got the
junction right, would take about 0.95 um (0.247). Either brings the extracted cell to
the schematic's present phase, and the schematic cell alone would then lag by as much.

The put-back stays listed in signoff/pending, and the filter rows run on the
schematic cells until the capacitors are calibrated on the extracted cells.
