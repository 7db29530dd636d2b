# The vco bench needs its tank's common-mode start

## What we saw

With the tank started from a current pulse alone, as the loop bench now starts it, the vco bench in run C14 (`.ci/run` on a clean clone of commit 8a5a90c, 2026-12-23, schematic with the extracted divider) calibrated tt to cur 5 where the presets and run B1 give cur 6, so vco_preset read 0 at tt. The bench also reran 2 / 7 / 1 decks without KLU at ff / ss / tt and took 1,039 / 939 / 820 CPU-s at tt / ss / ff, against 605 / 652 / 547 in run B1.

## Cause

Not traced. Without the .ic of the tank's common mode the tank starts from the operating point with pd low, which sits away from where it runs, so the amplitude at the end of each calibration step's wait differs from before. That moves the cur decision at tt, which sits near a trip.

## Fix

The vco bench keeps the pulse together with its common-mode .ic at 0.43 vdd, as in run B1, whose vco bench met vco_preset at every corner. This deck equals run B1's, but it was not run again before this note was written. The other benches keep the start from the pulse alone.
