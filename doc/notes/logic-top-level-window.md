# Amplitude over the top level during the re-step

## Seen

The first check of the amplitude against the top level allowed a setting over it for one comparator decision (48 cycles) anywhere outside lock. On the same case as above (logic bench, ff, 2026-12-22, before commit 538f25d) it failed with cur 3, tail code 6 and band 12 at 1.9049 V, 15 mV over the top level, for 280 cycles in step 4.

## Cause

Step 4 steps the band with 256-cycle counts before it tests the top level at the band the re-step ends on. A band with a higher amplitude is held for one count or more, and the rule tests it only at the end of the re-step. Step 3 behaves the same way, since the fallback level and tail code steps run at the current step's cur before the stress check. These are the plan's rule, and the check was stricter than the rule.

## Fix

A setting over the top level must now be gone by the end of the step that made it: step 3's stress check, step 4's check at the re-step band, or the first strobe in lock for a setting from the long counts onward. Anywhere else, it may last one decision. The cases print the longest time a setting stayed over the top level, so that a longer window shows in every run.
