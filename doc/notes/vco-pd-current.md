# VCO current with pd high

## What we saw

The whole-PLL power-down deck (tt, schematic, 2026-12-22) found the VCO drawing 79 uA with pd high, with the tail off. The specification's pd row allows 50 uA for the whole PLL.

## Cause

Nothing in the VCO sees pd. The bias of the switched capacitors and of the varactors stays on:

- Each off bit of the band bank holds both switch drains at vdd/2 through two 200 kohm dividers, 9 uA a bit.
- Each off bit of the two tail banks holds its drain the same way, 4.5 uA a bit.
- The varactor ladder is about 186 kohm from vdd to ground, about 10 uA.
- Each follower that holds an on switch's gate draws a few uA through its long load device.

At band 16 and tail code 4 this adds up to about 75 uA, which matches the measurement.

## Status

Not fixed. The VCO's port list has no pd, so a fix is either a pd port (an interface change for the top and every VCO deck) or bias dividers of about five times the resistance, whose larger time constants the band settling would then have to allow for.
