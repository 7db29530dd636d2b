# vco bench stalled at start-up under signoff

## What we saw

With a start-up kick of +-0.35 V on the tank, the first run of the vco bench under `signoff sim` (tt) used 236 s of CPU on one 7.5 ns transient and had not finished. The same deck run by hand with plain ngspice took 15 s.

## Cause

signoff starts ngspice with `set ngbehavior=hsa`. In that mode, the deck with the tank `.ic` at +-0.35 V stalled near 49 ps with tiny time steps. Without the `.ic`, or with +-0.25 V or +-0.2 V, it ran in 3 to 4 s for 0.6 ns.

## Fix

The kick is +-0.25 V. The bench keeps the `.ic` because the oscillator would otherwise start from numerical noise.
