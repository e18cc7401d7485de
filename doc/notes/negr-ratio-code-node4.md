# Negr: ratio above 0.95 at ff_cold, code 0, node 4

## Failure

The first negr bench read nodes 1 and 2 at code 7 and gave 0.922 at ff_cold. The new bench reads nodes 1, 2 and 4 at codes 0, 7 and 15, in both modes on node 4, with each node's offset nulled. It finds the largest ratio on node 4 at code 0 at every corner but ss_hot:

| Corner | Code 0 | Code 7 | Code 15 | ratio_max |
|---|---|---|---|---|
| tt | 0.915 | 0.850 | 0.813 | 0.915 |
| ss_hot | 0.685 | 0.588 | 0.562 | 0.726 (node 2, code 0) |
| ss_cold | 0.805 | 0.749 | 0.719 | 0.805 |
| ff_cold | 1.040 | 0.977 | 0.933 | 1.040 |

The table gives node 4 in normal mode. Test mode reads the same to four digits without mismatch. With mismatch, all 16 samples at ff_cold exceed 0.95 (0.985 to 1.112).

## Cause

Three terms stack at ff_cold and code 0:

- The cross pair sits near moderate inversion, so g_neg grows as about the 0.85 power of its current, while g_out is proportional to the slice count. From code 7 to code 0 the ratio rises by 3 to 4% on nodes 1 and 2, and by 6.5% on node 4, whose g_out falls a little faster than the slice count.
- Node 4's g_out is 2 to 7% below node 2's at tt and ff_cold. At ss_hot it is 8 to 23% above, because the idle OTA leaks (disabled-leakage in the pending list).
- From tt to ff_cold, g_neg rises by 32% and g_out by 18%, so the ratio rises by about 12%.

A wider pair (W 2 L 0.5, weaker inversion) halves the code term but raises the ff_cold term from 1.325 to 1.399 times tt, which makes the worst case worse, so the W 1 L 1 pair was kept.

## Fix

g_neg per unit stays at 3.07 uS (tt, code 7), because the ratio is re-scaled by the negr tail width once the cascoded OTA lowers g_out. That re-scale should put the worst nominal ratio (ff_cold, node 4, code 0) near 0.86, so that three sigmas of ratio_max (3.2% each) stay under 0.95. With g_neg following the tail current to the 0.85 power, that is 0.80 times the present tail current at the same g_out. The spread seen here runs from 0.56 to 1.04, a span of 1.85, which leaves no room under the present OTA on node 4. The native gain of the cascoded OTA is what makes the 0.5 end acceptable.

The filter does not latch at these ratios. The negr_latch bench kicks every node by 34 to 103 mV at code 0 and reads 4.8 uV left 3 us later at ss_cold and 0.15 uV at ff_cold, where node 4 sits at 1.04 alone, because the filter's feedback holds a node whose own conductance is slightly negative.
