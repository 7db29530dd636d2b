# PMOS tail resonator tuned too high

## What we saw

We first sized both tail banks from the small-signal capacitance of each common-source node, aiming at 6.4 GHz with 0.6 nH at code 3.5. An AC test of the full tail network then put the NMOS resonator at 6.38 GHz at code 4, but the PMOS resonator at 6.86 GHz at code 4 and 6.56 GHz even at code 7.

## Cause

L2p returns to the Ctop node, not to a supply. At 6.4 GHz the 5 pF Ctop in series reduces L2p by about 0.12 nH, so the PMOS node needs about 1.3 pF, not 1.03 pF.

## Fix

We enlarged the PMOS bank's fixed capacitor and scaled its units (5.54 um unit side, 36 um switches) to keep the range near +-12% of the larger capacitance. The zero-phase frequency at code 3 and code 4 is now 6.44 and 6.33 GHz for the PMOS node, and 6.47 and 6.33 GHz for the NMOS node.
