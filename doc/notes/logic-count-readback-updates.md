# COUNT read-back case saw too few updates

## Seen

After the change that tests the top level between the re-step and the long counts, the case count_readback (logic bench, tt, 2026-12-22, before commit 538f25d) failed with "too few count updates seen". It had read 6039 pairs over 14 updates against a floor of 16.

## Cause

The case took a change of the count's value as an update. The last count of the band search (fallback) and the first count of the re-step (tail mode) fall on the same band, and at tt both read 256, so the two updates merged into one. The new random sequence of the run made this happen in both starts.

## Fix

The case now counts the counter's done pulses. Both starts give 16 updates (250, 267, 258, 254, 256, 256, 2046, 2063 in the first), and no pair was torn.
