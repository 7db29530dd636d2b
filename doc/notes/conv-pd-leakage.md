# Converter and buffer leakage with pd high

The row pd_current_hot allows 50 uA for the whole PLL at ff and 105 °C. The review measured 13.3 uA in the four converters and 4.2 uA in the four first-cut buffers.

## What we saw

A scratch copy of the pd deck with a 0.0 V source on the vdd pin of every instance (ff, 105 °C, 2026-12-22 at 23:28, commit 6d1c8d4 with buffers at 8, 8, 4 and 2 times the first cut) gave 3.33 uA for each converter and 2.20 uA for each buffer. An operating point of one converter and one buffer with pd high and the inputs as in power-down (scratch deck, ff, 105 °C, 2026-12-22 at 23:29, converter output pfet at 11 um) gave the device currents below.

| device | type and width | state | current (nA) |
|---|---|---|---|
| converter xp1n | pfet 30 um | off, 1.89 V across | 2243 |
| buffer last inverter | pfet 20 um | off | 1499 |
| converter xp3 | pfet 11 um | off | 693 |
| buffer first inverter | pfet 6.72 um | off | 475 |
| converter feedback gates | pfet 3 um each | off | 231 and 221 |
| converter xn1p | nfet 16 um | off | under 10 |

## Cause

At the fast process and 105 °C an off pfet of this kit leaks about 75 nA per um, and an off nfet of the same size less than 1 nA per um. The clamps held gn high, so the dummy side's 30 um pfet was off.

## Fix

- The clamps now pull both gp and gn low. The dummy side's pfet is on and its nfet off, and the loads on gp and gn are unchanged, so matching is not affected. One converter fell from 3.46 to 1.93 uA.
- The larger output stage made the dummy's pfet the next leak. The dummy now only loads an, with its drains on the rails (note "Converter current against the skew rows").
- The buffer's output pfet (19 um) stays off while the pin is held low. A pd switch in series would add to the rising edge's delay and its spread, so it was not added.

With these changes the pd deck at ff and 105 °C reads 104.7 uA for the whole PLL (2026-12-23, commit ecd6c97), of which the metered copy gives 1.79 uA for each converter (7.17 uA for four) and 1.66 uA for each buffer (6.65 uA for four). Most of the rest is in the VCO and the comparator.
