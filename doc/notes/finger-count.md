# Finger counts in the schematic

The kit's models are binned by finger width, so a group written as one wide device did not behave like the drawn fingers (finger-width-models.md on helper-layout). We checked at tt that the `nf` instance parameter selects the bin by W/nf: one device with w=8 nf=4 carries the same current as four w=2 devices within 1e-6 (nfet_01v8 at L 2, nfet_01v8_lvt at L 1, pfet_01v8 at L 1), while a single w=8 device carries 19% more.

Every MOS of a slice now has one finger per slice (`nf` = the slice count, rounded, at least one), and the references in loadbias.sp are written at the same finger widths (tail 2 x 8 um, loads 4 x 3 um, cascodes 4 x 8 um). The G replica in bias.sp is an eight-slice group and picks up the same fingers. The base group's fixed load is 11 fingers of 3 um and its common-mode share 5, so no finger is narrower than its replica's. After the change the free OTA's node sits at 1.026 V at tt, 1.024 V at ss_hot, 0.999 V at ss_cold and 1.029 V at ff_cold (slice bench), against 1.24 V with fingers and the old single-device references.
