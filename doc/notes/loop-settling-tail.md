# Settling run judged on the zero's tail

## What we saw

The settling run lasted 1.2 us after the pump was enabled, and the lock rows took its last 20 reference cycles. At tt it read 36.29 ps (run C6), while the model from the same -500 ps start gives 54.7 ps over the last 20 cycles at 1.0 us, 43.6 ps at 1.2 us and 3.3 ps at 3 us. At ss a static offset of about -14 ps cancelled the tail when the run stopped, so the small ss figure (7.80 ps) said little about lock.

## Cause

The loop's zero (R C1 = 0.88 us at tt) leaves a slow tail after the overshoot. At 1.2 us the error is still falling by several picoseconds a cycle, so the figure depended on where the run stopped, and a static error of the opposite sign could hide the tail.

## Fix

The settling run now lasts 3.6 us after the pump is enabled. The bench prints the static error (the mean of the last 20 cycles) on its own and loop.drift_ps, the magnitude of the change of that mean from the 20 cycles before, which the lock_settled row holds under 5 ps. The run's CPU grows from about 124 s to 287 s at tt and ss and 319 s at ff (runs L14T, L14S and L14F of 2026-12-22, commit 4672392), still under the step runs that go in parallel with it. Those runs read 1.33, 10.26 and 1.04 ps over the last 20 cycles (tt, ss, ff), static errors of -1.14, -10.04 and +0.97 ps, and drifts of 0.26, 0.29 and 0.11 ps.
