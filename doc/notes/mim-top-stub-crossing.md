# MIM top plates shorted the inputs

The first drawing of the second cut failed LVS with inp and inn shorted. Each small
MIM unit (source, cross and bypass capacitors) took its top plate to its track as a
met4 stub, and the tracks of the channel above the row are met4 as well. With ten
cross capacitors whose tops alternate between inp and inn, the stubs crossed each
other's tracks. The first cut had four units whose tracks happened to end before the
next stub.

Fix: a top plate leaves on met4, drops to met3 through a via3 1.75 um above the
plate, and crosses the other tracks on met3 up to its own. That height keeps the
via's met3 1.35 um from the unit's own bottom plate (capm.11 asks 1.34 um), and the
channel above a MIM row keeps its first track 2.4 um clear of the row.
