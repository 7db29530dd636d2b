# Comparator check failed at ss

## What we saw

With calibration on the comparator's measured trips, the vco bench at ss (2026-12-22, schematic, commit a25be6c) stopped at the comparator check. The settled fallback amplitude at cur 0 and band 7 was 0.8893 V, while the measured trip of level 0 was 0.9147 V (top level 1.7382 V). The logic treats this as a fault: it leaves cur at its lowest code, sets fallback and cal_fail, and keeps the outputs off.

## Cause

The lowest core current (24 mirror units, 2.4 mA by design) gives too little amplitude at ss, where the coil's Q is 10 and the mirror runs at 1.71 V. Level 0 sits at 60% of the typical amplitude and follows vdd, so it falls only 5% at ss while the amplitude at cur 0 falls about 25%.

## Fix

The mirror's base has 28 units instead of 24 (one more 320 um segment always on), so every cur code carries four units more. The range is now 28 to 56 units. The rerun's figures are in the VCO document.
