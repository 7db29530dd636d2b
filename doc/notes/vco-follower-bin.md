# Follower load outside the device bins

## What we saw

- With the follower load at w 0.42 um and l 40 um, ngspice stopped at tt with "could not find a valid modelname" (vco bench deck, tt).
- At l 20 um the deck ran at tt and ff but failed at ss with "Fatal: Pclm = -0.00432268 is not positive" during the BSIM4 parameter check at 105 C.

## Cause

The kit's nfet_01v8 bins end below l 40 um, and the bin that covers l 20 um has a negative Pclm once the ss corner's temperature scaling is applied.

## Fix

We use l 15 um. A bias-point check of that device at 1.2 V drain and 1.8 V gate gives 3.8 uA at tt, 2.5 uA at ss and 5.8 uA at ff, and it runs at all three corners.
