# Bank switches too weak to start the VCO at ss, 1.71 V and -40 C

## What we saw

The vco_start bench (run ST0, 2026-12-24, schematic with the extracted divider, commit 246d2fd's bank) started the VCO from one kick at ss, 1.71 V and -40 C:

- In tail mode at the ss calibrated codes (cur 7, tail code 3), bands 3 to 7 ran (1.45 to 1.59 V diff peak), and bands 8 and 9 died after the kick (0.0034 and 0.0004 V at 20 ns).
- In fallback at cur 0, where the band search and the comparator check run, bands 8, 9 and 16 died as well.
- The bands that died are the ones with bit 3 or bit 4 on. Step 1 starts the VCO at band 16 in fallback at cur 0, so calibration could not begin, and band 8, next below band 7 (3.212 GHz in tail mode), was lost to the lock window. Row vco_start_cold read -0.784 V: no amplitude against a level 0 trip of 0.784 V.

None of the three sign-off corners combines slow transistors with -40 C and the low supply, so the vco bench never saw it.

## Cause

Each on switch's gate came from an nfet_01v8 follower, so it sat one threshold, with body effect, under the supply. A DC deck of the follower with its 4 uA load gave 0.79 V at ss, 1.71 V and -40 C (0.96 V at tt). There bit 0's switch (20 um) has about 700 ohm, against about 135 ohm at tt (DC sweep of the switch with 10 mV across it). The wide bits 3 and 4 put that loss across the tank, and the pairs' negative resistance no longer covered it.

The follower was there because a gate at the full supply overstressed the switch at ff (vco-switch-gate-stress note), and the stress is worst at the highest supply, not where the drive is weakest.

## What we tried

- The followers as lvt nfets: 0.89 V at ss and -40 C (DC deck), still near the switch's threshold. Not simulated further.
- The followers as nfet_03v3_nvt natives, whose threshold is about 0.1 V: the output is 1.53 V at ss, 1.71 V and -40 C, 1.69 V at tt, 1.76 V at ff and -40 C and 1.83 V at ff and 105 C (DC deck, vdd 1.71 / 1.8 / 1.89 / 1.89 V). In run NAT every start settled: 1.62 to 1.68 V in tail mode and 1.25 to 1.38 V in fallback at cur 0.
- The tail banks' followers as natives too (run NAT2): about 0.015 V more in tail mode and no change in fallback, so the tail banks keep their nfet_01v8 followers.
- A native with its gate at 0 still conducts: 8, 22, 28 and 36 uA into the off bit's 0.5 um pull-down at ss and -40 C, tt, ff and -40 C and ff and 105 C (DC deck).

## Fix

Each bit of the band bank drives its switch gate through a native follower (w 1 um, l 0.5 um, the kit's least length for it), fed from vdd_bias through a 1 um pfet whose gate is the bit's off node, so the follower has no supply while its bit is off.

- vco_start at ss, 1.71 V and -40 C (run ST2): all 15 starts settle, the least at band 16 in fallback at cur 0, 1.2470 V against a level 0 trip of 0.8220 V (margin 0.425 V).
- The vco bench (runs N1T, N1S and N1F) calibrates to cur 4 at tt (was 6), cur 7 at ss and cur 0 at ff (was 1), since the bank now loses less. model/presets.py follows.
- vco_stress holds at 1.826 / 1.723 / 1.915 V (runs N1T, N1S, N1F and the sign-off run NB1). vco_stress_drift, still pending, reads 1.961 / 1.990 / 1.908 V at the calibrated codes. The old bank put 1.973 V on slice 1 of the varactor at ss in the same drift deck, so that row was already missed at ss, and the move to 1.89 V and -40 C still needs the derated calibration.

## Left open

While the trip of level 0 was measured for this bench, the transistor comparator passed level 0 at every amplitude down to 0.10 V with the tank common mode at 0.675, 0.70, 0.725 and 0.75 V, at ss, 1.71 V and -40 C (run ST1's trip deck rerun by hand with 20 bracket moves; at 0.775 V the trip was 0.788 V). Fallback at cur 0 runs at 0.675 to 0.695 V there. The bench measures the trip at the calibrated start's common mode (0.790 V), as the vco bench does, and the comparator at low common mode stands in the pending list (amp_cold_common).
