# VCO varactor quality factor

## What we saw

A cap_var_lvt of w = 10 um and l = 1 um showed a Q of 1 to 3 at 3.2 GHz in accumulation. At that Q the varactor alone would have taken a large part of the tank's losses.

## Cause

The model's series resistance grows with the n-well path along the length, so Q falls roughly with the square of l. At l = 0.5 um Q is still only 4 to 8.

## Fix

We use the shortest fingers (w = 2 um, l = 0.18 um, Q of 10 or more everywhere on the C-V curve) and set the size with the model's vm multiplier (13 to 50 per slice). In a passive AC test near 3.37 GHz, with the core replaced by a fixed capacitor, the coil alone has a Q of 11.6 and the tank with the bank and varactors 9.9.
