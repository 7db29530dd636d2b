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

## Third attempt: a small top slice

After the bias-settling change the vco bench gave 45.4, 51.8 and 32.1 MHz/V at tt, 54.7, 45.9 and 23.6 MHz/V at ss and 40.5, 51.0 and 38.0 MHz/V at ff (vmid - 0.35 V, vmid, vmid + 0.35 V, schematic, 2026-12-22). We then tried a fourth slice above the others, on a scratch copy of the leaves:

- coupling MIM 7 um by 7 um (about half of the others), so its gate swings about a third of the tank
- cap_var_lvt vm = 40 and a 20 kohm feed
- its own tap vb3 on a split top resistor of the ladder, with vb2 left at 0.75 vdd
- the bank's fixed MIM cut from 13.8 to 13.1 um to give back the added capacitance

| run (vco bench, schematic, 2026-12-22) | vmid - 0.35 V | vmid | vmid + 0.35 V | largest terminal voltage |
|---|---|---|---|---|
| tt, vb3 at 0.85 vdd | 46.7 MHz/V | 62.9 MHz/V | 50.4 MHz/V | 1.922 V |
| ff, vb3 at 0.85 vdd | 40.9 MHz/V | 54.4 MHz/V | 55.3 MHz/V | 1.944 V |
| ff, vb3 at 0.84 vdd | 41.0 MHz/V | 54.9 MHz/V | 55.6 MHz/V | 1.925 V |
| ss, vb3 at 0.84 vdd | bench failed | | | |

The top slice lifts KVCO at vmid + 0.35 V by 17 to 18 MHz/V at tt and ff, and coverage and overlap grew at both (ff overlap 121.9% in tail mode). At ss the bench stopped with "band 15 is not below band 14". The simulated bottom of band 15 (2.929 GHz at 0.35 V) lies about 45 MHz above the value that the bench's 1/f^2 bank fit predicts from bands 16 and 31. With the added slice the varactor's share of the tank no longer adds the same way at both ends of the window, so the fitted neighbour of a simulated band end is no longer trustworthy. The ss coverage and overlap could not be shown, so the attempt was not kept.

## Status

The band check now judges each pair wholly from simulated or wholly from fitted ends (see the note on the band check), and the fourth slice is drawn in a smaller form on a tap at 0.77 vdd. The attempts that followed, with their vco and model bench runs, are in the note on KVCO over the lock window.
