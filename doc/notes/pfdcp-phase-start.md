# First phase cycle of the bench carried a start-up charge

## What we saw

In the first version of the static phase error runs, the first compared cycle after the divider started was used as a measurement point. Two cycles 6 ps apart in offset gave charges whose slope was 57 mA, where the pump current is 121 uA (pfdcp bench, tt, schematic, 2026-12-22), and the zero-charge offset read 3.9 ps against -5.3 ps from the later cycles.

## Fix

The first cycle of every phase run now only clears the PFD, and the bench measures the two cycles after it. It also refuses a charge slope outside 50 to 300 uA, so a disturbed cycle fails the run instead of moving the figure.
