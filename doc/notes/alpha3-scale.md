# Alpha3 weight 3.8% low

ota_a3 scales every group to 0.1073 of a slice, and groups below the least width are
lengthened instead. The lengthened groups gave less than their share, and the
measured G ratio was 0.1032. A 15% error in alpha3 costs about 1 dB of ripple; this
one cost 0.35 dB. Fix: the groups are scaled to 0.1116, which measures 0.1075.
