# Kick steps read from too few crossings

## What we saw

The first full isf bench run at tt (2026-12-22) stopped with "too few crossings around the kick at 12.2914 ns (3 before, 3 after)". It read each step from rising crossings only, in windows of 0.6 ns either side of the kick. In trial runs at tt, the phase shift after a tank kick also kept moving for nanoseconds: after a kick near φ = 0.4 it fell from 3.95 to 3.67 mrad over 1.3 ns, and after one near φ = 5.4 it rose by 3% over the same time. Rising and falling crossings differed by about 1.4% of the step for a while after a kick.

## Cause

A kick moves the amplitude as well as the phase, and while the amplitude relaxes the frequency moves with it. The analytic ISF leaves out the part of a kick across the trajectory (Appendix A of the paper), so a settled shift would not compare like with like. The unequal half cycles after a kick are the same relaxation seen in the even part of the waveform.

## Fix

The bench reads every step at its kick instant. It fits a line to the shift at both rising and falling crossings over the 0.65 ns before the kick and a quadratic over the 0.85 ns after it, each with an offset between rising and falling crossings, and takes the difference of the two fits at the kick. Kicks are at least 0.9 ns apart, so no window holds another kick. Tank kicks at half charge give a step ratio of 0.5035 at tt, so the 10 fC kick is small enough to be linear.
