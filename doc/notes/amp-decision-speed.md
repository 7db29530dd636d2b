# StrongARM too slow at the lowest level

## What we saw

With a w=1 l=0.3 lvt input pair (chosen to cut kickback), the amp bench at tt could not bracket the trip of code 0: after a strobe at 0.99 V the comparator still read pass at 0.918 V, and from a cold start it read fail at 0.918 V for eleven strobes. A trace showed pass_b at 0.94 V and fail_b at 1.46 V 2.9 ns after the strobe, so the decision had not finished. A later run with a w=2 pair still read ok at 0.11 V, 3 ns after a strobe.

## Cause

The lowest level puts both StrongARM inputs near 0.6 V. The small nfet pair then carries little current, and an undecided evaluation leaves the SR latch at its last state, which looks like hysteresis.

## Fix

The input pair became lvt w=4 l=0.15 with a w=8 tail, and dp and dn are reset to vdd as well. The bisection at code 0 then gave consistent decisions (fail at 0.9000 V, pass at 0.9008 V) and the worst strobe-to-ok delay over four codes was 2.2 ns at tt. The preamplifier added later (doc/notes/amp-kickback-hysteresis.md) holds the StrongARM's inputs near 1.2 V at every level, so its pair is now a plain nfet w=2. The bench reads ok 4.5 ns after the strobe, just before the strobe falls.
