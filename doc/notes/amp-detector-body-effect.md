# Peak detector lost swing to body effect

## What we saw

In the first transient of the new comparator (tt, 3.2 GHz tank stand-in at 0.79 V common mode, schematic, scratch run of 2026-12-22), the peak node sat 0.677 V above the replica at 1.8 V differential peak, where an ideal detector gives 0.9 V.

## Cause

The detector followers had their body on vss. The peak node runs up to 0.7 V above the replica node, so the detector's threshold rose with the amplitude while the replica's did not. The level table then bent away from the string's design equation, and by more at the top levels.

## Fix

The four followers (two on the tank, two in the replica) now sit in isolated p-wells on deep n-well with the body tied to the source. The same test then gave 0.724 V at 1.8 V and 0.274 V at 0.8 V. The remaining slope of about 0.445 V per volt of amplitude (0.5 is ideal) comes from the follower's short conduction at each tank peak. We did not remove it. The string lengths follow a quadratic fit of the measured transfer at tt (0.8, 1.3 and 1.8 V points), so the levels still land on the table.
