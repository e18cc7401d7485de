# Drawn integrator cell

`make layout` runs layout/integ.py, which draws the integ cell of ip/integ.sp and its
two variants with gdstk into build/ and renders build/integ.gds into
doc/integ_layout.png. The variants differ only in the cmfb, whose error pair, error
tail, error mirror and share master scale with notas. A drawn cell takes no
parameter, so ip/integ.sp wraps integ in one subcircuit for each drawn value:

| Cell | notas | Nodes |
|---|---|---|
| integ | 1 | 2, 3 and 5 |
| integ_n1 | 6 | 1 |
| integ_n4 | 2 | 4 |

The notas-scaled devices are drawn as notas fingers of their one-OTA width.

In integ_n4 the OTA's common-mode share has its own port (share), so that the test
network can hold it off in test mode while the cmfb's line lc drives the test OTA's
share. Its four share columns are gated by share instead of lc, and the share
column of the spine sits next to the lc column.

## Floorplan

The OTA is one row of 35 columns across the bottom of the cell. Each of the 31 middle
columns is a unit slice in six bands (centre-fed tail, LVT gate caps, LVT input pair,
NMOS cascodes, LVT PMOS cascodes, degenerated loads), and the two columns at each end
carry a quarter of the common-mode share. The slices of the five groups follow a mirrored order about
the cell's axis, so the 16, 8 and 4 slice groups are in common centroid, the two
slices of the 2 group sit either side of the axis and the 1 group sits on it. Mirrored
slices swap their p and n sides.

Every slice size sits in the SLICE table at the top of the script, with the device
kinds in KIND, and each slice is drawn from it the same way. A device is written as
(width, length, fingers), so a new size or finger count is one edit there. Every MOS
of a slice is one finger, as the schematic's nf counts it. Two parts still differ in
finger width. The base group's loads are 16 fingers of 2.06 um where the schematic
counts 11 of 3 um, and the common-mode share is four fingers of 3.75 um a side against
five of 3 um. The gate caps are drawn 0.625 um wide, the nearest grid width to 0.624.
The gate caps (xcrossp,
xcrossn) sit in their own band under the pair, each on its own side's source and
gated by the other input, with the input tracks between supply tracks as above the
pair. The NMOS cascode at L 0.15 is shorter than its gate contact, so its gate ends
in a poly head, which fits only because the device is a single finger.

The parts that ota_group.sp writes once a group are drawn once a group, above the
OTA and centred on its axis:

| Row | Content |
|---|---|
| degeneration | sp-mid and sn-mid res_high_po of each group, l 19 |
| load_degeneration | vdd-lsp and vdd-lsn res_high_po of each group, l 7 |
| support_n | cmfb sinks and error mirror, negr tail (L 20 and L 16), clamp sinks (L 8) |
| support_lvt | cmfb followers, negr cross pair |
| support_p | cmfb error tail behind its bias diode, share master |
| support_plvt | cmfb error pair, master cascode, clamp pair as 8 interdigitated fingers |
| long_resistors | clamp level shifts (l 100) and cmfb sense (l 50) |

A resistor whose group width halves into two legal strips (0.35 um or more) is drawn
as two halves, and the halved groups' sp and sn resistors are placed in common
centroid about the axis. The 1 and 2 slice groups' resistors are mirror images only.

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
| Floating trim, top outp (P) | 1 | 3.772 um | xcfloatptrim |
| Floating, top outn (B) | 6 | 9.53 um | xcfloatn1 to xcfloatn6 |
| Floating trim, top outn (Q) | 1 | 3.772 um | xcfloatntrim |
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
SIGNOFF PASS, and the fault fails LVS on xcfloatp1 (559.15 against 468.32 um2 of MIM).

| Item | integ | integ_n1 | integ_n4 |
|---|---|---|---|
| Size | 217.8 by 314.5 um | 224.2 by 314.5 um | 219.1 by 314.5 um |
| Magic and KLayout DRC | clean | clean | clean |
| LVS | matched, 23 ports | matched | matched |
| Wiring capacitance | 3,588 fF | 3,669 fF | 3,604 fF |

The integ_cell bench, from `signoff sim signoff/integ.toml integ_cell --corner C`
and the same with `--schematic`:

| Corner | g_us, extracted | g_us, schematic | Output level, extracted | Output level, schematic |
|---|---|---|---|---|
| tt | 325.9 | 325.5 | 1.000 V | 0.994 V |
| ss_hot | 279.8 | 279.5 | 1.015 V | 1.002 V |
| ss_cold | 297.8 | 297.7 | 0.920 V | 0.936 V |
| ff_cold | 386.2 | 385.7 | 0.996 V | 0.991 V |

The extracted cell now sits where the schematic does, within 0.2% in transconductance
and 16 mV in level (finger-width-models.md).

## Port capacitance

Wiring capacitance per port from `signoff extract signoff/integ.toml`, summed over the
C elements of build/extracted/CELL.spice, in fF. The devices themselves, MIM units and
gate caps among them, are not counted. For integ:

| Port | Total | To vss and vdd | Port | Total | To vss and vdd |
|---|---|---|---|---|---|
| outp | 353.5 | 143.6 | outn | 359.3 | 153.8 |
| inp | 115.0 | 53.9 | inn | 113.4 | 48.4 |
| tn0 | 55.8 | 25.0 | lp0 | 76.9 | 34.6 |
| tn1 | 6.4 | 1.7 | lp1 | 9.8 | 1.8 |
| tn2 | 24.6 | 3.6 | lp2 | 29.2 | 3.7 |
| tn4 | 38.7 | 6.5 | lp4 | 45.0 | 6.2 |
| tn8 | 51.4 | 11.3 | lp8 | 59.3 | 9.9 |
| vcp | 119.2 | 35.0 | vcn | 31.6 | 26.4 |
| lc | 60.0 | 39.0 | vng | 19.6 | 11.1 |
| tcm | 10.4 | 6.4 | vnf | 21.0 | 8.2 |
| vref | 5.6 | 5.0 | | | |

The outputs and inputs of the variants:

| Cell | outp | outn | inp | inn | Between outp and outn |
|---|---|---|---|---|---|
| integ | 353.5 | 359.3 | 115.0 | 113.4 | 145.7 |
| integ_n1 | 356.0 | 361.3 | 115.0 | 113.4 | 146.9 |
| integ_n4 | 354.1 | 359.6 | 115.0 | 113.4 | 145.9 |

The capacitance between the outputs adds to C2. The outputs differ by 5.8 fF (1.6%)
and the inputs by 1.6 fF (1.4%). The outputs carry 21 fF more than on the second cut,
since the PMOS cascodes' one 8 um finger a slice puts a longer output column in each
slice, and the inputs 12 fF less, since the MIM cross caps and their tracks are gone.

## Rules the drawings broke


A gate contact needs 0.235 um to p+ diffusion (licon.9 with psdm.5a), not the
0.19 um of n+ diffusion. Magic wants 1.34 um between a MIM bottom plate and any
other met3 (capm.11), more than KLayout's 1.2 um (capm.2b). Cut centres must be
placed so their edges, not their centres, fall on the 5 nm grid. Next to a gate
narrower than about 0.5 um, a column's met1 stub that leaves upwards passes too close
to the gate contact's pad, so both columns of the NMOS cascodes leave downwards. A
poly head around a gate contact needs 0.08 um at both ends along one direction
(licon.8a), not only at one.
