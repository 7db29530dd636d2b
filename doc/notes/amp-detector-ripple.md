# Hold-node ripple reached the decision

## What we saw

We tried to read the trip from the preamplifier's output, sampled 0.1 ns before each strobe, in place of a bisection of the decisions (amp bench, tt, schematic, 2026-12-22). At code 0 the samples did not rise with the amplitude: -5.9 mV at 0.9329 V, +13.5 mV at 0.9352 V and +13.4 mV at 0.9331 V, while every decision at those amplitudes passed.

## Cause

The 5 uA droop takes the 0.25 pF hold node down by about 3 mV between tank peaks, and the preamplifier (gain about 15) passes that sawtooth on. In the bench every strobe lands at the same phase of the tank, because 10 ns is 32 tank cycles. In calibration the VCO is not locked to the reference, so the strobe lands at any phase, and a decision can move by up to about 0.45% of the amplitude at the high codes (more at code 0, where the detector's slope is lower), which is more than a fine step.

## Fix

A 20 kOhm res_high_po and 0.1 pF MIM filter (2 ns) now sits between the hold node and the preamplifier. It takes the sawtooth down about 80 times. A copy on the threshold side was removed later because it slowed the threshold (doc/notes/amp-threshold-settling.md). Between the last runs at tt without and with the filter (both with 6.25 ps steps), code 0 moved from 0.92989 V to 0.92975 V and code 127 from 1.8744 V to 1.8735 V. We went back to bisecting the decisions, because the detector's slow fall after a step down still bent the sampled output.
