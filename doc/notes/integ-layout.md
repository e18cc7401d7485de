# Drawn integrator cell

`make layout` runs layout/integ.py, which draws the integ cell of ip/integ.sp with
gdstk into build/integ.gds and renders doc/integ_layout.png. The cell is drawn for
notas=1, the value of nodes 2, 3 and 5.

## Floorplan

The OTA is one row of 36 columns across the bottom of the cell. Each column is a
unit slice (split tails, input pair, LVT cascodes, fixed loads) in four bands, and
the two columns at each end carry a quarter of the common-mode share. The 32 slices
of the five groups follow a mirrored order about the cell's axis, so the base, 8
and 4 groups are in common centroid and the 2 and 1 groups sit at the centre.
Mirrored slices swap their p and n sides.

Above the OTA, centred on the axis, sit the degeneration resistors, the negr unit
and the cmfb in mirrored rows, and the clamp with each device in its own p-well
over one deep n-well. The C2 array is on the right, and the neutralization and
sense bypass units are above it.

Every terminal leaves its band as a vertical stub and lands on its net's track in
the channel beside the band. The tracks meet the spine, one met3 column a net on
the cell's axis, which carries the port labels. The output and input tracks and
columns are separated by vss and vdd ones.

## C2 array

The core is four by four units with a ring of 20 dummies. Each dummy's plates are
shorted to its row's net, so LVS drops it.

| Part | Units | Unit size | Rows, from the bottom |
|---|---|---|---|
| Floating, top outp (A) | 6 | 9.53 um | AGAA, AAGA |
| Floating, top outn (B) | 6 | 9.53 um | BBHB, BHBB |
| Grounded, top outp (G) | 2 | 7.025 um | |
| Grounded, top outn (H) | 2 | 7.025 um | |

ip/integ.sp now lists the same units. With the kit's 0.15 um edge term, six 9.53 um
units equal the former 23.561 um square exactly at typical, and two 7.025 um units
are 0.06% under the former 10 um square. At the capacitor corners the edge term
moves by 0.095 um, so the units move 1.2% further than the single squares did. The
capacitance that nodes 1, 3, 4 and 5 add beside the cell should use the same 9.53 um
unit, so that every node keeps the same share of edge and the cap corners move all
taus together.

## Results

| Item | Result |
|---|---|
| Size | 218.4 by 196.0 um, 42,800 um2 |
| Magic and KLayout DRC | clean |
| LVS | matched |
| g_us at 10 MHz, extracted | 282.3 (tt), 243.9 (ss_hot), 253.0 (ss_cold), 332.4 (ff_cold) |
| g_us at 10 MHz, schematic | 299.8 (tt), 258.0 (ss_hot), 273.5 (ss_cold), 355.1 (ff_cold) |

`signoff run signoff/integ.toml` runs all of these. The extracted cell's output
level is wrong, see finger-width-models.md.

Wiring capacitance per port from `signoff extract signoff/integ.toml integ`, in fF
(the devices themselves, MIM units among them, are not counted):

| Port | Total | To vss and vdd | Port | Total | To vss and vdd |
|---|---|---|---|---|---|
| outp | 293.8 | 133.3 | outn | 304.5 | 144.3 |
| inp | 81.4 | 54.3 | inn | 94.4 | 62.1 |
| tn0 | 68.7 | 32.6 | lp0 | 71.3 | 46.5 |
| tn1 | 6.4 | 2.3 | lp1 | 3.9 | 2.1 |
| tn2 | 29.5 | 5.0 | lp2 | 20.6 | 7.5 |
| tn4 | 45.4 | 8.9 | lp4 | 36.7 | 9.0 |
| tn8 | 61.1 | 15.7 | lp8 | 50.4 | 13.7 |
| vcp | 100.9 | 31.8 | lc | 55.8 | 41.7 |
| vng | 7.1 | 2.1 | tcm | 9.6 | 4.9 |
| vref | 2.1 | 1.4 | | | |

Of the output totals, 123 fF lies between outp and outn and adds to C2. The outputs
differ by 11 fF (3.6%) and the inputs by 13 fF, which the next cut should bring
closer by routing the two sides as mirror images.

## Rules the first drawing broke

A gate contact needs 0.235 um to p+ diffusion (licon.9 with psdm.5a), not the
0.19 um of n+ diffusion. Magic wants 1.34 um between a MIM bottom plate and any
other met3 (capm.11), more than KLayout's 1.2 um (capm.2b). Cut centres must be
placed so their edges, not their centres, fall on the 5 nm grid.
