# Test mode: node 4 held high on the cascoded slice

## Failure

On the cascoded slice the testmode bench gave no slicer edges at any corner. At tt, node 4's common mode rose to 1.63 V within 100 ns of test entry and node 5's fell to 0.94 V, and an operating point with test high lands in the same state. The cmfb of node 4 sat at the end of its range (lc4 at 1.05 V, error pair switched fully to the reference side), so both node-4 shares were off and node 4 still had more source than sink.

## Cause

There were two causes, and either alone holds node 4 away from vref.

The supplies of the boost pair and the loss doublet were still the undegenerated W 16.5, L 0.5 PMOS devices sized against the first slice's L 0.5 loads. The cascoded slice moved its loads to L 1 with a source resistor, and the load line tlp0 moved down with them, so each supply now gave 111 uA against 32.5 uA of boost and loss sink per side (node 4 held at 1.0 V, tt). The 79 uA excess is far outside what the share can take back.

In test mode int4's own share still took lc4 while its tails were off. Its current then had nowhere to go but node 4, and node 4's loop had to push two shares down to balance one OTA's tails.

Operating points with test high at tt and code 7:

| Circuit | Node 4 | Node 5 | lc4 |
|---|---|---|---|
| Before | 1.631 V | 0.940 V | 1.047 V |
| int4's share held at vdd | 1.631 V | 0.940 V | 1.047 V |
| Boost, loss and supplies removed | 1.210 V | 0.969 V | 0.755 V |
| Both | 1.031 V | 1.008 V | 0.691 V |
| Fixed, with the loss at 4.75 units (below) | 1.050 V | 1.002 V | 0.697 V |

## Fix

integ_n4 now brings its OTA's share out on its own port (share), and testsw passes lc4 to it (nlc4) in normal mode and holds it at vdd in test mode, the mirror image of the test OTA's tlc4. int4's NMOS cascodes now take nvcn, which testsw passes from vcn in normal mode and holds at vss in test mode, as it does tvcn for the test OTA. So in either mode one OTA's share and cascodes sit on node 4, and the idle OTA's are held off. No switch sits in a signal path.

Each supply is now the slice's degenerated load (L 1, six fingers, a res_high_po of the slices' 7 um length in its source), so it tracks the sinks over the corners. At 5.5 slices it gave 34.2 uA a side against 32.5 uA of sink with node 4 held at 1.0 V.

With only these changes the oscillator started at every corner, but node 4 peaked at 70.01 mV at ss_hot (60.8 mV at tt), on the 70 mV limit. The loss doublet now has 4.75 tail units a pair against 4.5, and the supplies 5.75 load units a side to match (W 17.25 and a 2.0125 um wide resistor), which give 35.5 uA a side against 34.0 uA of sink. The testmode bench, each corner at its best code:

| Corner | Code | start_us | v4_peak_mv | count | count_error_pct |
|---|---|---|---|---|---|
| tt | 7 | 1.69 | 52.6 | 180 | 1.28 |
| ss_hot | 14 | 3.15 | 60.9 | 176 | 0.04 |
| ss_cold | 12 | 2.00 | 59.6 | 175 | 1.95 |
| ff_cold | 1 | 0.29 | 42.7 | 179 | 1.78 |

Normal mode does not move. At tt the ripple reads 0.840 dB against 0.839 dB and the cutoff 10.208 MHz, and the start-up offsets of nodes 4 and 5 stay at +26.7 and +9.3 mV.
