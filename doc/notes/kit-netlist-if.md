# Split tails by a netlist conditional

## Cause

The input OTA was to keep split tails through a subcircuit parameter, selected with an `.if (split == 1)` block inside the slice. ngspice evaluates the conditional per instance correctly, but any `.if` in the deck makes it lose the kit's own parameters (Undefined parameter rrdl, cp1f and others), so every run stopped at the netlist.

## Fix

No conditional is used. The input OTA uses the same centre-fed slice as the others, which the headroom runs allow: at 0.95 V input common mode the centre tail keeps 54 mV above vdsat at ss_hot and 96 mV at ss_cold (slice-headroom.md). If a variant is needed later, it has to be a second subcircuit.
