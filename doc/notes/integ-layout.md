# Drawn integrator cell

`make layout` runs layout/integ.py, which draws the integ cell of ip/integ.sp and its
two variants with gdstk into build/ and renders build/integ.gds into
doc/integ_layout.png. The variants differ only in the cmfb, whose error pair, error
tail, error mirror, reference diode and share master scale with notas. A drawn cell
takes no parameter, so ip/integ.sp wraps integ in one subcircuit for each drawn value:

| Cell | notas | Nodes |
|---|---|---|
| integ | 1 | 2, 3 and 5 |
| integ_n1 | 6 | 1 |
| integ_n4 | 2 | 4 |

The notas-scaled devices are drawn with one finger a unit, as ip/cmfb.sp writes them,
and the error pair with two fingers of 4 um a unit.

In integ_n4 the OTA's common-mode share has its own port (share), so that the test
network can hold it off in test mode while the cmfb's line lc drives the test OTA's
share. Its four share columns are gated by share instead of lc, and the share
column of the spine sits next to the lc column.

## Floorplan

The OTA is one row of 35 columns across the bottom of the cell. Each of the 31 middle
columns is a unit slice in eight bands (centre-fed tail, degeneration, LVT gate caps,
LVT input pair, NMOS cascodes, LVT PMOS cascodes, loads, load degeneration), and the
two columns at each end carry a quarter of the common-mode share. The slices of the
five groups follow a mirrored order about the cell's axis, so the 16, 8 and 4 slice
groups are in common centroid, the two slices of the 2 group sit either side of the
axis and the 1 group sits on it. A mirrored slice swaps its p and n sides. Neighbouring
slices alternate, so the sources that face each other across a column edge belong to
one side, and each slice's image about the axis has the other orientation, which keeps
every group's p and n devices on one centroid.

Every net of a slice other than its gates, outputs, bias lines and supplies (sp, sn,
mid, dp, dn, cp, cn, lsp, lsn) belongs to that slice alone, as ip/ota.sp writes one
instance a slice, and it is wired inside the slice's column. Two neighbouring bands
share the channel between them, so that such a net reaches both bands' devices on one
track. The same net of every slice uses the same lane of the channel, each piece
spanning its own column. The gate caps' outer columns leave both ways and carry each
source from its resistor below to its pair above. The script stops with an error where
two nets' stubs or lane pieces would come closer than the metal spacing.

Every slice size sits in the SLICE table at the top of the script, with the device
kinds in KIND, and each slice is drawn from it the same way. A device is written as
(width, length, fingers), so a new size or finger count is one edit there. Every MOS
of a slice is one finger, except the tail, which is two fingers of 8 um on either side
of its centre drain. The base group's loads are 2.06 um wide (the schematic's
2.0625), and the common-mode share is four fingers of 3.75 um a side against five of
3 um. The gate caps are drawn 0.625 um wide, the nearest grid width to 0.624. The NMOS
cascode at L 0.15 is shorter than its gate contact, so its gate ends in a poly head,
which fits only because the device is a single finger.

Each slice's two degeneration halves (0.35 by 18.215 um) and two load degeneration
resistors (0.35 by 10.18 um in the base group, 0.35 by 7 um in the trim groups) stand
in its column, 0.9 um apart so that their rpm markers merge. The rest of the
integrator is drawn once, above the OTA and centred on its axis:

| Row | Content |
|---|---|
| support_n | cmfb reference diode, error mirror, error tail bias sink, follower sinks, negr tail (L 20 and L 16), clamp shift return sink (L 8) |
| support_lvt | cmfb followers, negr cross pair |
| support_p | cmfb error tail behind its bias diode, share master, clamp shift return diode and its two copies (L 2) |
| support_plvt | cmfb error pair, master cascode, clamp pair as 8 interdigitated fingers |
| clamp_sinks | clamp sinks (L 8), one strip each, drains towards the axis |
| long_resistors | clamp level shifts (l 100) and cmfb sense (l 50) |

The clamp gates hp and hn are the far ends of the 100 um level shifts, so their wiring
is drawn as short as the rows allow (extracted-putback.md). Their sinks
have a row of their own between the clamp pair and the level shifts, the spine's hp and
hn columns span only those three rows, and in the channel above the clamp pair a vss
track runs between the hp and hn tracks, with the outp track nearest the pair.

The error pair is interdigitated ABBA on its shared source, with the reference drain
on eref, and the error mirror is interdigitated the same way. A drain column inside a
strip serves the fingers on both its sides, so three devices of one finger cannot
share a diffusion. The reference diode therefore has its own strip at the mirror's
diode end, and the shift return sink its own beside the two level-shift sinks. The
two return copies share one source column, with the return diode beside them. The
three follower sinks are one strip of six 4 um fingers, the reference sink between the
node sinks, and the error tail's bias sink, whose two fingers are 8 um wide, has a
strip of its own beside them.

The C2 array is on the right, with the cmfb sense bypass capacitors in a row above it.

Every terminal leaves its band as a vertical stub and lands on its net's track in
the channel beside the band. The tracks meet the spine, one met3 column a net on the
cell's axis, which carries the port labels. Each input and output track has its
partner on one side and a supply track on the other, and the spine's input and
output columns sit between supply columns, with tcm and vref at the two ends.

## C2 array

The core is four by four slots of 9.53 um with a ring of 20 dummies. Each dummy's
plates are shorted to its row's net, so LVS drops it. The units of a row share one
top plate net, so the rows from the bottom read AAGA, BBHB, BQBB and APAA.

| Part | Units | Unit size | Schematic |
|---|---|---|---|
| Floating, top outp (A) | 6 | 9.53 um | xcfloatp1 to xcfloatp6 |
| Floating trim, top outp (P) | 1 | 4.465 um | xcfloatptrim |
| Floating, top outn (B) | 6 | 9.53 um | xcfloatn1 to xcfloatn6 |
| Floating trim, top outn (Q) | 1 | 4.465 um | xcfloatntrim |
| Grounded, top outp (G) | 1 | 9.53 um | xcgroundp |
| Grounded, top outn (H) | 1 | 9.53 um | xcgroundn |

The six units of each half have their centroid on the array's centre. A single unit
cannot, so the trim units sit one above the other in the second column and the
grounded units one above the other in the third, each pair the point image of the
other. A linear gradient then moves the two halves apart only by one row's worth
across a trim unit.

## Results

`signoff run signoff/integ.toml` checks all three cells (Magic and KLayout DRC, netgen
LVS, extraction), the integ_cell row on integ and the layout fault. It ends in
SIGNOFF PASS, and the planted fault is caught by LVS.

| Item | integ | integ_n1 | integ_n4 |
|---|---|---|---|
| Size | 218.6 by 280.3 um | 228.3 by 280.3 um | 220.5 by 280.3 um |
| Magic and KLayout DRC | clean | clean | clean |
| LVS | matched, 31 ports | matched | matched |
| Wiring capacitance | 2,485 fF | 2,609 fF | 2,505 fF |

The integ_cell bench, from `signoff sim signoff/integ.toml integ_cell --corner C`:

| Corner | g_us, extracted | Output level, extracted |
|---|---|---|
| tt | 324.3 | 1.014 V |
| ss_hot | 279.0 | 1.023 V |
| ss_cold | 295.9 | 1.007 V |
| ff_cold | 383.4 | 1.006 V |

The output level sits within 23 mV of the bench's 1.0 V vref at every corner. It was
within 16 mV before the two-finger tails, and 29 to 99 mV low before the error pair's
reference diode and the shift return (cmfb-systematic-offset.md).

## Port capacitance

Wiring capacitance per port, summed over the C elements of the extracted integ
netlist, in fF. The devices themselves, MIM units and gate caps among them, are not
counted.

| Port | Total | To vss and vdd | Port | Total | To vss and vdd |
|---|---|---|---|---|---|
| outp | 345.6 | 138.4 | outn | 337.0 | 137.0 |
| inp | 115.0 | 52.1 | inn | 129.2 | 64.7 |
| tn0 | 83.5 | 41.5 | lp0 | 57.0 | 18.6 |
| tn1 | 6.3 | 3.4 | lp1 | 4.7 | 1.1 |
| tn2 | 25.0 | 9.7 | lp2 | 22.7 | 3.1 |
| tn4 | 44.6 | 12.5 | lp4 | 38.3 | 5.0 |
| tn8 | 66.2 | 21.1 | lp8 | 52.1 | 8.1 |
| vcp | 81.9 | 25.4 | vcn | 34.5 | 11.7 |
| vcp1 | 3.8 | 0.7 | vcn1 | 2.1 | 1.2 |
| vcp2 | 22.8 | 2.4 | vcn2 | 18.2 | 7.3 |
| vcp4 | 38.7 | 3.7 | vcn4 | 30.8 | 5.5 |
| vcp8 | 53.0 | 5.7 | vcn8 | 39.6 | 6.2 |
| lc | 62.3 | 38.0 | vng | 18.3 | 13.4 |
| tcm | 18.6 | 10.2 | vnf | 28.9 | 14.4 |
| vref | 3.6 | 3.0 | | | |

The capacitance between the outputs (143.3 fF) adds to C2. The outputs differ by
8.6 fF (2.5%) and the inputs by 14.2 fF (12%), most of it to the supplies, against
5.8 and 1.6 fF with the group-wide nets. The variants' inputs are within 0.1 fF of
integ's, and their outputs within 1.3 fF (integ_n4) and 8 fF (integ_n1, whose wider
cmfb rows lengthen the output tracks).

## Phase lead from group-wide source nets

### Failure

With the drawn cells put back into the filter (integ_n1 on node 1, integ on nodes 2,
3 and 5, integ_n4 on node 4), every integrator led the schematic at 10 MHz by 4 to
15 mrad, against a phase budget of about 0.5 mrad.

### Cause

The schematic merged each trim group's slices into one device a kind, so each group
had one source net a side, one centre node and one net each for the pair drains,
cascode sources and load sources, and the cell routed those nets along the whole row
and through the spine. The extraction held tens of fF between them, up to 50.5 fF from
the base group's sn to its sp, 835 fF on the ten source nets in all. Capacitance on a
degenerated pair's sources puts a zero at about 2/(R C) in its transconductance, a
lead of about 1.2 mrad a fF on one slice at 10 MHz. The gate caps (xcrossp, xcrossn)
were sized with no wiring on the sources.

### Fix

ip/ota.sp writes every slice as its own ota_slice instance, and the bias replica in
ota_group.sp is eight such instances, so the slice-internal nets exist once a slice.
The cell draws each slice's resistors, tail and devices in its own column with those
nets wired only there (Floorplan). The ten largest couplings between slice-internal
nets, from the extracted integ netlist:

| Before | fF | After | fF |
|---|---|---|---|
| xbase sn to xbase sp | 50.5 | lsn to lsp, each slice | 0.61 |
| xbase sn to xtrim8 sp | 46.6 | sn to sp, each slice | 0.36 |
| xtrim8 sn to xtrim8 sp | 45.0 | dn to dp, each slice | 0.26 |
| xbase dn to xbase dp | 41.1 | cp to lsp, each slice | 0.15 |
| xtrim4 sp to xtrim8 sn | 39.2 | cn to lsn, each slice | 0.15 |
| xtrim4 sn to xtrim4 sp | 38.8 | dp to sn, each slice | 0.13 |
| xbase cn to xtrim8 cp | 37.7 | dn to sp, each slice | 0.13 |
| xbase cn to xbase cp | 37.6 | cn to cp, each slice | 0.06 |
| xtrim8 dn to xtrim8 dp | 36.2 | | |
| xbase dp to xtrim8 dn | 35.2 | | |

The 62 source nets now carry 162 fF of wiring in all (at most 2.85 fF each), of which
82 fF goes to vss, 20 fF between the two sources of a slice and 26 fF to the inputs.

A slice written alone has 0.35 um degeneration strips, where res_high_po's narrow-width
term reads 20.14 kOhm against the 19.08 kOhm share of the merged 5.52 um group at tt.
The slices and the replica therefore pass rlength 0.945, which shortens the strip to
18.215 um and keeps the tail current and G at tt. The slice bench (code 7, vincm
1.0 V), before and after:

| Corner | G, before | G, after | Native gain, before | Native gain, after | Excess phase, before | Excess phase, after | Node level, before | Node level, after |
|---|---|---|---|---|---|---|---|---|
| tt | 323.8 uS | 324.2 uS | 477 | 476 | 0.06 mrad | 0.10 mrad | 0.980 V | 1.027 V |
| ss_hot | 278.4 uS | 278.9 uS | 406 | 376 | -0.15 mrad | 0.71 mrad | 0.975 V | 1.038 V |
| ss_cold | 295.5 uS | 296.3 uS | 480 | 477 | -0.44 mrad | 0.46 mrad | 0.970 V | 1.020 V |
| ff_cold | 383.0 uS | 383.2 uS | 479 | 470 | 0.19 mrad | -0.18 mrad | 0.983 V | 1.014 V |

The node level rises by 31 to 63 mV because the base group's loads are now 16 fingers
of 2.06 um, as drawn, where they were 11 of 3 um, and the lower native gain at ss_hot
follows the level. The excess phase moves with the res corner (up at ss, down at ff),
since a narrow strip follows the poly width more than a wide one. The tail current is
10.66 uA at ss_hot against 11.38, which lifts the least stack margin there from 32.9
to 55.8 mV.

Put back into the filter (scratch configuration, tausc bench at tt, code 7), the
integrators' phases at 10 MHz in mrad, nodes 1 to 5:

| Cells | Node 1 | Node 2 | Node 3 | Node 4 | Node 5 |
|---|---|---|---|---|---|
| schematic, group-wide nets | 0.2 | -4.3 | -1.6 | -1.7 | -0.7 |
| drawn, group-wide nets | -3.91 | -18.98 | -13.40 | -11.72 | -9.79 |
| schematic, one instance a slice | -0.80 | -4.27 | -1.70 | -1.54 | -0.65 |
| drawn, local nets | -4.76 | -9.26 | -5.06 | -4.17 | -2.59 |

The drawn cells still lead their schematic by 2.0 to 5.0 mrad, against 4.1 to 14.7
before. The source wiring accounts for most of it. The slice bench with the extracted
per-slice source wiring added to the schematic (1.32 fF to vss on each source, 0.33 fF
between sp and sn, 0.24 fF to the other input and 0.18 fF to its own) reads -1.78 mrad
at tt against 0.10, and -1.39 against 0.71 at ss_hot. What remained is traced in
extracted-putback.md.

## Rules the drawings broke


A gate contact needs 0.235 um to p+ diffusion (licon.9 with psdm.5a), not the
0.19 um of n+ diffusion. Magic wants 1.34 um between a MIM bottom plate and any
other met3 (capm.11), more than KLayout's 1.2 um (capm.2b). Cut centres must be
placed so their edges, not their centres, fall on the 5 nm grid. Next to a gate
narrower than about 0.5 um, a column's met1 stub that leaves upwards passes too close
to the gate contact's pad, so both columns of the NMOS cascodes leave downwards. A
poly head around a gate contact needs 0.08 um at both ends along one direction
(licon.8a), not only at one.
