# Converter current against the skew rows

The plan's budget gave the four converters 2.2 mW, and the review found that this misses quad_skew and the pin rows (the first cut's 1.31 mA gave 7.3 ps at 3 sigma). We therefore cut the current only as far as quad_skew, pin_skew and pin_duty hold with margin. We count as margin at least 0.4 ps on quad_skew, because a second draw of 30 samples moved the same figure by 0.2 to 0.5 ps (note "Converter sizing for I to Q skew under mismatch").

Every figure below is from the quad deck at ss with 30 mismatch samples, and the current is that of the four converters in the same deck at tt without mismatch (schematic).

| converter | current at tt (mA) | quad_skew at 3 sigma (ps) | pin_skew at 3 sigma (ps) | pin_duty at 3 sigma (%) | run |
|---|---|---|---|---|---|
| output stage 8/22.4 um, dummy switching | 7.52 | -2.57 / +2.38 | -3.44 / +3.41 | 49.49 / 50.70 | 2026-12-22 23:53, dc18cab |
| attempt A: tail 0.68 kOhm, loads 1.6 kOhm | 6.89 | -2.76 / +2.55 | -3.60 / +3.57 | 49.46 / 49.99 | 2026-12-22 23:58, d247a86 with the change |
| dummy output stage as a gate load only | 7.30 | -2.58 / +2.38 | -3.45 / +3.41 | 49.40 / 50.67 | 2026-12-23 00:02, 9101df6 |
| output stage 6/16.4 um, smaller buffer NAND (kept) | 6.97 | -2.48 / +2.28 | -3.48 / +3.49 | 49.25 / 50.63 | 2026-12-23 00:41, netlists of ecd6c97 |

## What we saw

Attempt A raised the preamplifier's tail resistor from 0.5 to 0.68 kOhm (length 6.65 to 9.0 um at the same width) and its loads from 1.2 to 1.6 kOhm, so that the swing stayed near 0.8 V. The four converters drew 0.63 mA less at tt (about 1.1 mW). The skew sigma at the converter outputs rose from 0.83 to 0.89 ps, and quad_skew kept only 0.24 ps to its limit.

## Cause

The preamplifier's edge rate sets how much of the self-biased stage's mismatch reaches the output. With a larger load resistor the edge at o1p and o1n slows in proportion, so a lower current costs skew spread even at the same swing.

## Fix

The preamplifier keeps its 0.5 kOhm tail. The converters' current rose from 6.54 to 7.52 mA at tt when their output stage was doubled to drive the gated buffer's wider NAND (note "Gated buffer sizing for I to Q skew at the pins"). The dummy output stage now has its drains on the rails that hold each device off, so it loads an with its gates as before but no longer switches, which brought the current back to 7.30 mA at tt with no change in the skew rows. The output stage was then trimmed to 6/16.4 um for quad_skew at a second draw of samples (note "quad_skew at a second draw of samples"), and the four converters draw 6.97 mA at tt.
