# The ss preset lagged the calibration

## What we saw

In run C3 (`.ci/run` of commit 9bd3f1f, 2026-12-22, schematic) the vco bench's calibration at ss took tail code 0 (amplitude 1.4043 V at code 0, 1.4018 V at code 3, 1.3997 V in fallback, cur 7). model/presets.py still gave ss tail code 3, so the loop, model, isf and pfdcp benches ran ss at a code that calibration no longer picks.

## Cause

The presets are typed in from vco bench runs. The ss entry came from the run of 05:51, before the later changes to the VCO's bias (bank dividers, varactor feeds and ladder). After them the ss amplitude falls so little with the tail code that only code 0 passes one fine step above the fallback level. Nothing compares the presets with the vco bench's own calibration, so the difference showed only when we read C3's vco log.

## Fix

The ss preset now has tail code 0 (commit 1d89274). Run C4 (`.ci/run` of that commit) gives at ss: lock 10.92 ps (was 13.13), model agreement 5.25% (was 12.79%), bandwidth 2.053 MHz (was 1.879), isf_tail 3.623 dB (was 4.249, still unmet) and tail benefit 1.36 dB (was 1.07). tt and ff did not change. The presets are still copied by hand; a check that the vco bench's calibrated codes equal the preset at each corner has not been built.
