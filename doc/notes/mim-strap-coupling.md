# MIM top plates covered in met4 read as 146 fF between the outputs

With met4 over every top plate of the C2 array, as the kit's generator draws it,
Magic's extraction put 146 fF between outp and outn in the array alone, on top of
the MIM devices. Magic counts met4 over capm as met4-to-met3 overlap, although the
top plate lies between them.

Fix: each row's top plates take a 1.2 um met4 strap across their middle, with the
via3s only under it, and the ground track runs between the two outputs' tracks in
each channel. The array alone now reads 45 fF, and the whole cell 123 fF between
outp and outn on the first cut and 119.5 fF on the second.
