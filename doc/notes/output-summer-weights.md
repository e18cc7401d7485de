# Output weights alpha1 and alpha3

## Failure

With the integrators' time constants matched, the ripple still read 0.71 to 1.19 dB over the corners, while the same node voltages summed with the ideal weights gave 0.58 to 0.70 dB. A fit of the output to v1, v3 and v5 with one output pole showed alpha1 at 0.93 of its value at tt (0.91 to 1.03 over the corners) and alpha3 at 1.01 to 1.03, with the output pole near 54 MHz.

## Cause

The alpha3 OTA is the unit OTA scaled to 0.1116 a slice, and its small groups run into the kit's least widths, so its G sat 2% over 0.1073 G at tt and code 7. The attenuator ahead of the alpha1 OTA divided 3.6% more than its nominal ratio at DC, from the two resistor widths' different width bias and head resistance.

## Fix

Both weights were recalibrated at tt and code 7 on a scratch bench that compares the alpha3 OTA and the attenuated alpha1 path with a unit OTA: the alpha3 scale is 0.10944, and the attenuator's bottom resistor is 30.63 um long, with its capacitors at 16.376 um so that the divider's ratio at 10 MHz stays at its DC value. The ripple at tt fell from 0.71 to 0.57 dB, and to 0.77 to 0.94 dB at the other three corners. The weights still move with the corner and the code by 1 to 4% for alpha3, which the ripple tolerates, and the output pole stays.
