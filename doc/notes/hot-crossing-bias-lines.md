# Cascode lines at the hot crossings

## Failure

At ss transistors with low resistors and capacitors, 85 C and 1.7 V, the ac bench read 8.8 dB of ripple with a 5.5 dB peak near 9.4 MHz (`signoff sim crossings/panflf.toml ac --corner ss_lowrc_hot`, commit 933d928, before the tail headroom change).

## Cause

The slice bench at the same crossing and commit reads a tail current of 16 to 18 uA against 10.4 uA at ss_hot, a PMOS cascode margin of -95 mV with vcp at 0.52 V against 0.81 V at tt, and a native gain of 92. The G loop holds G against a resistor of the degeneration's material, so low resistors raise the tail current, and the cascode line's triode device drops more at that current and at 85 C than the loads' vdsat grows. Other hot crossings show the same trend: ff_hot_low has the PMOS cascode at -34 mV, and ff_highrc_hot has the NMOS cascode at -20 to -40 mV.

## Fix

The PMOS line now hangs from a supply divider tap (vcp-stack-split.md), and the NMOS line takes a threshold step instead of an I R drop (vcn-threshold-step.md). The crossings with low or high passives at ss and ff stay under crossing-passives in the pending list; the slice bench was not rerun at those crossings after the two changes.
