# The pd deck's operating point overflows a varactor gate at ff and 105 C

## What we saw

Run C8 (`.ci/run` on a clean clone of commit aba6eba, 2026-12-23) stopped the pd bench at ff and 105 C with "Error: 1008.24 out of range for cosh" in `b.xmvco.xvar.xvn2.bcg`, the fourth varactor slice's model in the deck's metered copy. ngspice recovered by gmin stepping and printed every figure (41.64 uA), but the error line makes the run a failure, so pd_current_hot had no value. The other corners, and the same deck before the four-slice varactor, showed no such line.

## Cause

With pd high the ladder that biases the varactor gates is off, so the gates sit on 20 kOhm feeds to an unpowered tap. The first direct Newton step of the operating point puts one of them hundreds of volts away, outside the range of the kit model's cosh. The transient overflow under KLU in the vco and loop benches has another cause, KLU's solve on the varactor model's inner nodes at femtosecond steps (note on KLU and the varactor model's inner nodes).

## Fix

The deck takes its operating point by gmin stepping alone (`.options noopiter`). `signoff sim` of the pd bench on commit 0af4171 gave the same figures to the digit at tt, ss, ff and ff at 105 C (41.64 uA), with no error line.
