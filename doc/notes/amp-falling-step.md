# Detector follows a falling amplitude slowly

## What we saw

All runs are of the amp bench (schematic, 2026-12-22).

- At tt, code 77, the amplitude stepped down from 1.593 V to 1.500 V 4.5 ns after a strobe. The next strobe still read pass, and the one after it read fail.
- At tt, code 127, a fall from 1.931 V to 1.819 V still read pass two strobes later, while the same amplitude read fail from a cold start.
- At ff, code 0, one run passed at 0.9423 V two strobes after a fall from 0.9765 V and so reported a trip of 0.9421 V. A run of the same circuit with a three-strobe wait after a fall failed there and reported 0.9597 V, as an earlier run had.
- Rising steps were followed within one strobe period at tt and ff. At ss a rise from 0.822 V to 0.945 V read fail two strobes later and pass after that.

## Cause

The hold capacitor (0.25 pF) falls only through the 5 uA droop current, 20 mV/ns, and the last millivolts of the approach are slower still, because the followers take over again near the new peak.

## Fix

The bench tries the low end of the bracket first and the high end second, so no step falls by more than a quarter of the bracket. A trial decides on its second strobe, or on its third after a step down. A bracket that still reads wrong at either end is moved and run again. The calibration sequence waits 16 reference cycles after every change of cur, tail code or mode before it strobes, which covers this. The logic must not read a decision within the first three strobes after the amplitude has dropped.

The hold reset and the faster detector later replaced this wait (doc/notes/amp-hold-reset.md).
