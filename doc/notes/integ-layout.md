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

## Floorplan

The OTA is one row of 35 columns across the bottom of the cell. Each of the 31 middle
columns is a unit slice in five bands (centre-fed tail, LVT input pair, NMOS cascodes,
LVT PMOS cascodes, degenerated loads), and the two columns at each end carry a quarter
of the common-mode share. The slices of the five groups follow a mirrored order about
the cell's axis, so the 16, 8 and 4 slice groups are in common centroid, the two
slices of the 2 group sit either side of the axis and the 1 group sits on it. Mirrored
slices swap their p and n sides.

Every slice size sits in the SLICE table at the top of the script, with the device
kinds in KIND, and each slice is drawn from it the same way. A device is written as
(width, length, fingers), so a new size or finger count is one edit there.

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

The C2 array is on the right, with the source capacitors of the five groups and the
cross and sense bypass capacitors in two rows above it.

Every terminal leaves its band as a vertical stub and lands on its net's track in
the channel beside the band. The tracks meet the spine, one met3 column a net on the
cell's axis, which carries the port labels. Each input and output track has its
partner on one side and a supply track on the other, and the spine's input and
output columns sit between supply columns, with tcm and vref at the two ends.

## C2 array

The core is four by four units with a ring of 20 dummies. Each dummy's plates are
shorted to its row's net, so LVS drops it.

| Part | Units | Unit size | Rows, from the bottom |
|---|---|---|---|
| Floating, top outp (A) | 6 | 9.53 um | AGAA, AAGA |
| Floating, top outn (B) | 6 | 9.53 um | BBHB, BHBB |
| Grounded, top outp (G) | 2 | 7.025 um | |
| Grounded, top outn (H) | 2 | 7.025 um | |

With the kit's 0.15 um edge term, six 9.53 um units equal a 23.561 um square at
typical. The capacitance that nodes 1, 3, 4 and 5 add beside the cell should use the
same unit, so that every node keeps the same share of edge.

## Results

`signoff run signoff/integ.toml` checks all three cells (Magic and KLayout DRC, netgen
LVS, extraction), the integ_cell row on integ and the layout fault.

| Item | integ | integ_n1 | integ_n4 |
|---|---|---|---|
| Size | 220.7 by 297.4 um | 227.1 by 297.4 um | 222.0 by 297.4 um |
| Magic and KLayout DRC | clean | clean | clean |
| LVS | 129 devices, 23 ports matched | matched | matched |
| Wiring capacitance | 3,948 fF | 4,049 fF | 3,968 fF |

| Corner | g_us, extracted | g_us, schematic | Output level, extracted | Output level, schematic |
|---|---|---|---|---|
| tt | 308.7 | 322.7 | 1.50 V | 0.92 V |
| ss_hot | 264.9 | 277.8 | 1.40 V | 0.93 V |
| ss_cold | 277.7 | 294.5 | 1.45 V | 0.84 V |
| ff_cold | 366.5 | 381.8 | 1.60 V | 0.91 V |

The extracted cell still sits about 0.5 V above the schematic, see
finger-width-models.md.

## Port capacitance

Wiring capacitance per port of integ from `signoff extract signoff/integ.toml integ`,
in fF. The devices themselves, MIM units among them, are not counted.

| Port | Total | To vss and vdd | Port | Total | To vss and vdd |
|---|---|---|---|---|---|
| outp | 332.3 | 148.8 | outn | 339.8 | 161.8 |
| inp | 126.2 | 76.8 | inn | 128.8 | 76.0 |
| tn0 | 64.9 | 31.6 | lp0 | 76.2 | 34.1 |
| tn1 | 8.0 | 2.4 | lp1 | 9.9 | 1.8 |
| tn2 | 27.4 | 5.0 | lp2 | 29.4 | 3.7 |
| tn4 | 43.2 | 9.0 | lp4 | 45.1 | 6.1 |
| tn8 | 58.5 | 15.8 | lp8 | 59.2 | 9.7 |
| vcp | 136.2 | 37.6 | vcn | 36.3 | 27.9 |
| lc | 61.0 | 38.8 | vng | 21.3 | 11.0 |
| tcm | 12.0 | 6.4 | vnf | 21.7 | 8.2 |
| vref | 6.6 | 5.0 | | | |

Of the output totals, 119.5 fF lies between outp and outn and adds to C2. The outputs
differ by 7.5 fF (2.2%) and the inputs by 2.6 fF (2.0%), against 3.6% and 14% on the
first cut. The variants add 1 to 2 fF on the outputs and inputs, 9 fF on vcp and
18 fF on lc (integ_n1).

## Rules the drawings broke

A gate contact needs 0.235 um to p+ diffusion (licon.9 with psdm.5a), not the
0.19 um of n+ diffusion. Magic wants 1.34 um between a MIM bottom plate and any
other met3 (capm.11), more than KLayout's 1.2 um (capm.2b). Cut centres must be
placed so their edges, not their centres, fall on the 5 nm grid. At L 0.35 a
column's met1 stub that leaves upwards passes 0.09 um from the gate contact's pad,
so both columns of the NMOS cascodes leave downwards.
