# Bias: G amplifier tail at ss_cold

## Cause

At ss_cold the replica outputs sit near 0.85 V. With a regular nfet input pair in the G amplifier, the common source came down to within 16 mV of the tail's vdsat.

## Fix

The input pair is now nfet_01v8_lvt. The tail keeps at least 139 mV above vdsat and the pair at least 134 mV at tt, ss_hot, ss_cold and ff_cold.
