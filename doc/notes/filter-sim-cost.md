# Whole-filter runs on slice-by-slice OTAs

## Failure

Once every OTA was written one slice at a time (so that the drawn cell's slice nets match its schematic), one ac run of the whole filter at tt held 4 to 7 GB and had not finished after 13 CPU minutes, where it had taken about one. The testmode bench ran for about 35 minutes, past the bench limit, and runs beside each other were killed for memory (exit -9), which showed up as rows with no value at ss_hot.

## Cause

The kit's continuous models hold one model card for each device instance. Thirty-one slices of eleven transistors and four resistors for each of the fifteen OTAs put about five times as many instances in the netlist as one device a trim group did.

## Fix

ip/ota.sp keeps the slice-by-slice `ota` for the drawn cells, which LVS compares, and adds `ota_merged`, where each group's transistors are one device with one finger a slice (ota_stack in ip/ota_group.sp). Its degeneration stays a bank of one-slice strips (degen1 to degen16), because a wide strip read 1.5 to 1.8% off its slices over the corners: the kit's width offset does not scale with the width. ip/integ.sp gives the same split: integ, integ_n1 and integ_n4 are the drawn cells, and integ_merged and integ_n4_merged are what the filter simulates until the extracted cells are put back. Both share integ_body, everything of the cell but its OTA.

| Corner | G, slice by slice (uS) | G, merged (uS) | Ratio |
|---|---|---|---|
| tt | 324.37 | 324.38 | 1.0000 |
| ss_hot | 279.34 | 279.65 | 1.0011 |
| ff_cold | 383.12 | 382.74 | 0.9990 |

Code 7, outputs held at 1.0 V, from a scratch deck with both forms on one bias (not committed). The remaining 0.1% is not traced; the load's fingers were ruled out.

`signoff sim signoff/panflf.toml ac --corner tt --samples 0 -j 3` now takes 1 minute 43 seconds for its three runs. With only the five integrator OTAs left slice by slice, one run took 6 minutes 20 seconds; with every OTA merged, 57 seconds.

Put back, the extracted cells bring the slice-by-slice device count back for the five integrator OTAs, so the put-back runs will cost about six times a schematic run.
