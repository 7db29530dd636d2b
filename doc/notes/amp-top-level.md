# Top level under the ss stress point misses the ff cold start

## What we saw

With STRESS_CODE and the RTL's STRESS_LEVEL at 97, set from the stress point of 1.827 V at ss and -40 C, the logic bench (`signoff sim signoff/montail.toml logic`, commit 7b072b4, 2026-12-22 19:41) failed one case of 19. In coldstart_ff the calibration ended at cur 0 in tail mode with 1.8411 V of amplitude against a stress level of 1.8370 V (levels(1.89) at code 97), so the case's check that the chosen setting lies under the stress level failed.

## Cause

The levels follow vdd but not the process, so one top level serves every process at 1.89 V. The VCO's own devices reach 1.95 V at 1.827 V of amplitude at ss and -40 C, while the ff curves of the case already give 1.841 V at the lowest core current. No code can lie a few fine steps under the first and above the second. On the circuit, code 97 trips at 1.8415 V at ff, 1.89 V and -40 C, just above that amplitude, and the ff stress point of the VCO's devices is 1.922 V, so the ff setting is not overstressed.

## Fix

None in the comparator. Either the VCO's lowest core current at ff must give less amplitude, or the case's ff curves must come from the present VCO bench. We left STRESS_CODE at 97, as the stress point requires.
