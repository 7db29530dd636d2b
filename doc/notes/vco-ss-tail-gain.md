# No tail gain at ss

## What we saw

The vco bench at ss (2026-12-22, schematic, mirror of 24 + 3/6/12 units of 40 um on a 40 um diode) picked cur 7, the top code, and found the amplitude flat against tail code: 1.3439 to 1.3462 V over codes 0 to 7 against 1.3468 V in fallback at band 6. The tail gain was -0.12%, so calibration ended in fallback. The tail nodes read -22 and -26 deg at code 4, and amplitude did not follow the tuning at all.

## Cause

At 1.71 V and 105 C the core stays current-limited even at the top code. The tail node sat at 1.46 V, so the mirror had 0.25 V across it and was leaving saturation, and the top codes added less current than their share.

## Fix

The diode and every mirror unit now run at half the current density (80 um diode, units of 80 um), and the trim adds 4, 8 and 16 units to the base of 24 (24 to 52 units). A scratch run at ss, band 6, cur 7 with 48 units gave 1.4206 V in fallback, 1.4347 V at tail code 2 (+1.0%) and 1.4306 V at code 4 (+0.7%), with the tail node at 1.497 V. The bench's figures at every corner with the final mirror are in the VCO document.
