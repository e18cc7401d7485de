# Extracted integrator cell sits at 1.6 V

The integ_cell bench holds the outputs at the level the cell's own common-mode loop
sets. The schematic reads 0.94 V at tt. The extracted cell reads 1.61 V at tt and
1.49 to 1.73 V at the other corners, with LVS matched and every size within 0.1%.

Cause: the kit's models depend on the width of each device, not only on the total.
The schematic writes each group's loads and tails as one wide device (a 36.6 um
load, a 68 um tail), and the bias references in loadbias.sp and bias.sp are wide
single devices too, while the cell draws 2.155 to 3.6 um and 4 um fingers. The
drawn fingers mirror differently from their references, the fixed loads outrun the
tails, and the cmfb, which steers only a fifth of the load current, cannot pull the
outputs back. Merging the extracted fingers back into single devices gives 0.94 V
again, most of it from the loads (1.13 V with only the load PMOS merged). In a
scratch run with the loadbias replica written as four fingers a device (3 um for
the load and cascode, 4 um for the tail) and the bias replica as eight one-slice
groups, the extracted cell reads 1.09 V and 312 uS at tt.

Fix, for the slice and the bias: write ota_group.sp one slice at a time, as the
cell draws it (repeated instances at the finger widths), and write the references
in loadbias.sp and bias.sp at the same finger widths, then re-centre the bias. The
cell's transconductance is 6% under the schematic at every corner, which also
comes from the finger widths.

## With the cascoded slice

The second cut of the cell, drawn for the cascoded, centre-fed slice, reads 1.50 V at
tt and 1.40 to 1.60 V at the other corners against 0.84 to 0.93 V for the schematic,
so the cause is unchanged.

An nf count fixes the schematic's side of it without breaking LVS. In a scratch copy,
`signoff extract` matched one schematic nfet_01v8 of w 8 nf 4 against four drawn
fingers of w 2, and also matched it with nf 2, nf 8 or no nf, while w 6 nf 4 and
w 2 nf 4 failed. The match merges parallel fingers and compares total widths, so it
ignores nf and reads w as the device's total. The models bin on w / nf, so nf is what
makes the schematic simulate like the drawing. With nf = the cell's finger count on
each device of ota_slice (slices for the pair, NMOS cascode and load, twice that for
the tail and PMOS cascode), the schematic reads 1.47 V and 321 uS at tt, close to the
extracted 1.50 V and 309 uS. The nf counts therefore belong in ota_group.sp, and the
bias references in loadbias.sp and bias.sp must be written at the same finger widths
before the level comes back to vref. ota_group.sp is left without nf here, since the
bias has to move with it.

## With one finger a slice

With nf in ota_group.sp and the references in loadbias.sp and bias.sp at the same
finger widths, the third cut of the cell was first drawn with the tail and the PMOS
cascodes still as two 4 um fingers a slice. It read 1.16 V and 317 uS at tt against
the schematic's 0.99 V and 326 uS, and 1.10 to 1.19 V at the other corners. A scratch
schematic with nf set to the drawn fingers read 1.19 V and 317 uS at tt, and with only
the tail and PMOS cascode counts changed 1.14 V, so those two devices carried most of
the gap.

Fix: the tail and the PMOS cascodes are drawn as one 8 um finger a slice (one edit in
SLICE, 8 um more height). The extracted cell then reads within 16 mV and 0.2% of the
schematic at every corner (integ-layout.md). The base group's loads and the common-mode
share still differ in finger width, which moves the level by under 40 mV.
