# Trip case at the final band ended in the fault

## Seen

The first version of the case final_band_trip (logic bench, RTL around the plant, ff curves, 2026-12-22, the working tree that became commit 538f25d) never locked and ended in the fault state. It scaled the ff curves so that tail code 4 crossed the top level between cur 3 and 4, and raised the amplitude with each band code down from the search band, so that two codes of re-step put it 3% over the top level.

## Cause

At ff the curves top at tail codes 5 and 6, 5.6% over code 4. The current step stops at cur 3 on code 4, but the stress check of step 3 then trips on code 5 twice and leaves cur 1. Two trips at the final band took cur to 0, where the amplitude was still over the top level, and a trip at cur 0 is a fault. The logic did what the rule says, and the rule's reference gives the same fault on these curves.

## Fix

The case now scales the curves so that the best tail code, not code 4, crosses the top level between cur 3 and 4. Calibration ends at cur 3, the check at the final band trips twice, and the start locks at cur 1 after 91.6 us.
