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
