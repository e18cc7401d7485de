# Degeneration drawn per group, not per slice

We first folded each slice's share of its group's degeneration beside the slice's
pair, so each pair would have its own resistor between its halves. LVS compares
resistor widths and lengths within 1% after merging, and a slice's share is
0.345 um wide, under the 0.35 um least width of res_high_po. Seventeen 0.35 um
strips give 5.95 um against the base group's 5.865 um, and folding adds the
segments' lengths in a way that no longer matches 47.5 um.

Fix: the cell draws each group's resistor as ota_group.sp writes it, straight and
47.5 um long, the base, 8 and 4 groups as two equal halves either side of the axis,
in one common-centroid row above the OTA. Interdigitating the degeneration with the
pairs needs the slice written with one 0.35 um resistor a slice (48.19 um long, as
the 1-slice group already is), which is the slice owner's change.

With the centre-fed slice each group has two resistors, sp to mid and sn to mid, of
w 0.345 per slice and l 19. The cell still draws them once a group, the 16, 8 and 4
slice groups' as two halves about the axis in common centroid, and the 1 and 2 slice
groups' (0.35 and 0.69 um) whole, as mirror images.

The slices are now written one instance each, so every slice has its own two
resistors of 0.35 by 18.215 um, drawn in its own column (integ-layout.md). The
group-wide rows above are gone.
