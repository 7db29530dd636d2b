# The bank did not add up as plain capacitance

## What we saw

The first band tables fitted 1/f² as a sum of one term for each set bit, by least squares over the all-zero code, each bit alone and the all-one code in tail mode. On the check band, which no fit had used, the fit missed by -0.28% at tt (band 9, 9.0 MHz, a third of a band step) and by -0.64% at ss (band 5, 20.7 MHz, 0.57 of a step). Model bench, schematic, runs of 2026-12-22 at 00:43.

## Cause

The all-one code ran 0.81% (tt) and 1.68% (ss) below the frequency that the single bits' terms predict, so the bank's effect grows faster than its capacitance. Least squares spread that misfit over every code, the check band included.

## Fix

The fit now passes exactly through the seven codes with one curvature term: 1/f² = a (1 + X + c X²), where X is the sum of the set bits' terms. On the same runs the check band is then off by -0.014% at tt and -0.006% at ss. Fallback is fitted on the same bit terms with a scale and a curvature of its own, from the all-zero code, the top bit alone and the all-one code.
