# The loop is too slow at ss

## What we saw

The model bench at ss (schematic, run of 2026-12-22 at 02:05, cur 7 and tail code 3) gave a bandwidth of 1.15 MHz, under the specification's 1.4 MHz, with 1.02 dB of peaking and a relock of 4.64 us. An earlier ss run (01:16, cur 4 and tail code 4) gave 1.14 MHz and a relock of 6.37 us, over the specification's 5 us. At tt the bench gave 2.08 MHz and 4.15 us.

## Cause

KVCO at the ss lock point is 34.0 MHz/V (33.7 MHz/V in the earlier run) against 52.9 MHz/V at tt. The ss lock point is at vctrl 1.098 V on band 5, 0.24 V above vmid. Icp times R follows the supply as planned (5.01 V at ss against 5.32 V at tt), so the gain is lost in the VCO.

## Fix

None yet. The bench reads KVCO only at the lock point, so it cannot tell whether the gain droops away from vmid or is low over the whole window at ss. The fix belongs to the VCO's tuning (its gain at ss, or a band step that keeps the lock point nearer vmid), and the bandwidth row stays pending at ss.
