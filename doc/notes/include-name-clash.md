# A bench named like a cell

benches/bias.sp and ip/bias.sp share a name. Run by hand from benches/, ngspice
resolved the netlist's `.include bias.sp` in the working folder and loaded the
bench in place of the cell, which crashed it. The sign-off tool inlines includes
itself and is not affected. Run decks by hand from another folder.
