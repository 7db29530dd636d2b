# KVCO droops at the top of the window

## What we saw

The vco bench measures KVCO at the band nearest 3.2 GHz over 0.2 V spans centred on vmid and on vmid +- 0.35 V. With the trimmed core at tt (schematic, 2026-12-22, cur 7, tail code 3, band 8):

| attempt | vmid - 0.35 V | vmid | vmid + 0.35 V |
|---|---|---|---|
| varactor as drawn (slices vm 48, 13, 50 on taps 0.70, 1.10, 1.40 V) | 45.1 MHz/V | 52.0 MHz/V | 33.0 MHz/V |
| top slice vm 80 (scratch netlist, same decks) | 40.0 MHz/V | 56.1 MHz/V | 37.6 MHz/V |

The window for KVCO is 55 MHz/V +- 10%, so both ends miss it. The second attempt was not kept. With the top tap then lowered to 0.75 vdd for stress, the final runs gave:

| corner | vmid - 0.35 V | vmid | vmid + 0.35 V |
|---|---|---|---|
| tt, band 8 | 45.9 MHz/V | 51.2 MHz/V | 31.0 MHz/V |
| ss, band 5 | 52.8 MHz/V | 44.5 MHz/V | 22.1 MHz/V |
| ff, band 14 | 39.5 MHz/V | 49.3 MHz/V | 36.6 MHz/V |

## Cause

The slices were staggered for the old core, whose tank swung 1.19 V differential. The trimmed core swings about 1.65 V, so each gate swings about +-0.55 V around its tap and every slice's C-V curve is spread over a wider range of vctrl. The slope now peaks near 0.8 V. A slice centred near 1.25 V needs a tap near 1.55 V, but the top slice's gate to the substrate is already the largest terminal pair of the VCO (1.90 to 1.94 V at tt), so the top tap cannot rise.

## Status

Not fixed. A fix needs a top slice with a smaller coupling capacitor (less gate swing, so a higher tap stays under the stress limit) and a re-staggered ladder. Until then the model must take KVCO at its real lock point from the bench, not a constant.
