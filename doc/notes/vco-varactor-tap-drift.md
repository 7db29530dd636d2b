# Slow frequency drift after the varactor tap capacitors

## What we saw

After the 4 pF MIM capacitors went onto the varactor taps, the whole-PLL runs at tt (band 9, cur 4, tail 4, schematic, 2026-12-22) showed the tank frequency, corrected for vctrl, rising from 3.1990 GHz (5 to 15 ns) to 3.2030 GHz (115 to 125 ns) and still rising. That drift alone moved a 100 ps phase step by about 13 ps a cycle in the runs started in lock.

## Cause

The oscillation shifts the mean voltage of each varactor gate, and that charge now settles onto the tap capacitor through the ladder, whose taps sit behind roughly 40 to 140 kohm. With 4 pF this is a time constant of a few hundred ns, far longer than the 17 ns of the gate feeds.

## Fix

The ladder resistors are now 1.41 um wide at the same lengths, a quarter of the resistance at the same ratios, so the taps and their DC levels are unchanged and the tap time constant falls about fourfold. The ladder then draws about 40 uA instead of 10 uA. The vco bench at tt after the change (schematic, ending 02:21) gave the same figures as before it (overlap 51.6% against 51.7%, fallback stress 1.893 V against 1.894 V). Its runs are too short to show the drift, and no run here has measured the drift since the change.
