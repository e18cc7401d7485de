# Common-mode loop gain too low

The first cmfb fed its share master with a fixed sink plus half the error current.
The master's gm then matched the error pair's, the loop gain was near 3, and the
node levels sat between 0.85 and 1.3 V at typical.

Fix: the master carries the error current alone, and the error tail is two units for
each OTA on the node. Measured DC loop gain is 21 to 34 dB at typical.
