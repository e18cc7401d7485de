# Output noise over the limit

The first full run gave 218 uV from 10 kHz to 10 MHz at ss_hot against the 200 uV
row (207 uV at tt). A breakdown of the .noise contributions at tt put about 40% of
the noise power in the split tails of the OTA slices, 25% in the short PMOS loads,
16% of it flicker, and 3.5% in the attenuator's 14 kOhm resistor.

Attempt 1: the tails went from W 4 L 2 to W 4 L 4, which halves their gm at the same
current and quadruples their area. Every mirror of the tail line (cmfb sinks, load
replica, bias and test-mode tails) followed, the negr tail was narrowed to keep its
ratio, and the capacitors were calibrated again. The noise fell to 192 uV at tt and
200.6 uV at ss_hot, still over the row, while the worst ripple rose from 0.69 dB
(ff_cold) to 0.92 dB (ss_hot) and the test-mode count error at ss_hot reached 2.1%.
The change was not kept, because it cost most of the ripple margin without meeting
the noise row. Longer loads (W 6 L 1), which would take the flicker share down, put
four times the gate on the common-mode lines and are the next attempt.
