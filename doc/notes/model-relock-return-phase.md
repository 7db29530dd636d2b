# Relock is set by the return phase, not by pairing

## What we saw

With the PFD released on the reference's falling edge, the model bench (runs M14T, M14S and M14F, commit d4e3221, 2026-12-23, schematic) swept 32 return phases and five late returns:

| return | tt | ss | ff |
|---|---|---|---|
| worst of the 32 return phases | 3.50 us (phase 15 of 32) | 3.17 us (16 of 32) | 2.77 us (13 of 32) |
| best of the 32 return phases | 0.93 us | 0.93 us | 0.99 us |
| feedback 0.5 ns late | 1.17 us | 1.10 us | 1.13 us |
| feedback 1 ns late | 1.24 us | 1.11 us | 1.51 us |
| feedback 2 ns late | 2.42 us | 1.84 us | 2.07 us |
| feedback 4 ns late | 3.21 us | 2.63 us | 2.64 us |

The relock grows smoothly with the return phase's distance from lock and peaks near half a period, so no return slips a cycle. Before the release, run C4 read 3.88 / 4.44 / 3.41 us, the ss figure from a slip (a feedback edge paired with the next reference edge). The expectation of about 1 us holds only for returns within about 1 ns of lock.

## Cause

A feedback edge several nanoseconds late turns into an up pulse as wide as the error, which drives vctrl straight to the top of the pump window. From there the VCO can only run faster by KVCO times the window's headroom above the lock point. At tt the lock point is 1.09 V against a top of 1.45 V, so the phase comes back by about 45 ps a reference cycle. The model from a 5 ns step takes 184 cycles to stay within ±280 ps (the lock window), against 10 cycles from 0.5 ns and 21 from 1 ns. The lock count (64 cycles) and the loss flag (16 good cycles) add 0.8 us to each.

## Fix

None in the loop. The release removes the slip, and a return within about 1 ns of lock relocks in 1.1 to 1.5 us, which is the case that a loss of a few hundred nanoseconds leaves (0.1 V of pump charge before the freeze puts the feedback edge about 1 ns late). A return at an arbitrary phase takes up to 3.5 us (tt), inside the specification's 5 us. Relocking such a return faster would need the feedback divider restarted on the returning reference, which is a change to the divider and the logic.
