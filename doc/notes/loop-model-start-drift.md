# Model agreement read the step run's start drift

## What we saw

Run C5 (`.ci/run` on a clean clone of commit 230b2de, 2026-12-22, schematic) missed model_agreement at every corner: 29.71 / 20.18 / 54.04% (tt / ss / ff), where run C4 had 17.07 / 5.25 / 19.50%. Nothing in the loop's blocks had changed; the step runs started from the new calibrated codes (cur 6, band 10 at tt; cur 1, band 16 at ff) of the recentred tail banks.

## Cause

The model was compared with the plus run alone, so every picosecond that the transistor loop drifted from its start, whatever its step, counted as model error. The oscillator's own slow settling after the deck's start differs with the band and the core current, and at ff's new codes it drifted far enough to dominate the 100 ps response. The review of the logic, model and corners had found the same thing at tt (case 34).

## Fix

Both step runs now last 25 reference cycles, and the model is compared with half their difference, which cancels the drift they share. `signoff sim` of the loop bench on commit 9603741 (runs LC6T, LC6S and LC6F, 2026-12-22) gives 2.79 / 1.86 / 0.73%, with the other loop rows unchanged. The minus run's ten extra cycles cost about 270 CPU seconds a corner.
