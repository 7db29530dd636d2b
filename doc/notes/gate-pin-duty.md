# Duty at the gated pins

pin_duty_pct is the duty of whichever of the four pins lies furthest from 50%, with its sign, and the row takes 3 sigma of it about the mean over 30 samples at ss. The converter's output pfet and the buffer's output pfet set the duty. Every figure here is from the quad deck (schematic), nominal at tt / ss / ff or 30 mismatch samples at ss.

## What we saw

| step | conv. output pfet | buffer | pins without mismatch, ss (%) | pin_duty at 3 sigma, ss (%) |
|---|---|---|---|---|
| 1 | 10 um | four stages, 8/8/4/2x | 49.53 | 48.97 to 49.77, missed |
| 2 | 13 um | as 1 | 51.41 | not run |
| 3 | 11 um | as 1 | 50.26 | 49.98 to 51.05, missed |
| 4 | 10.6 um | as 1 | 49.96 | 49.12 to 51.07, missed |
| 5 | 10.6 um | NAND and inverter, 19 um pfet | 50.17 | 49.67 to 51.006, missed |
| 6 | 22.4 um (stage doubled) | NAND and inverter, 19.5 um pfet | 50.02 | 49.49 to 50.70, met |
| 7 | 16.4 um (stage 6/16.4 um) | smaller NAND, 19 um pfet | 49.95 | 49.25 to 50.63, met |

Steps 1 to 4 ran on 2026-12-22 between 23:24 and 23:33 on commit 6d1c8d4 with the changes shown, step 5 at 23:49, step 6 at 23:53 (commit dc18cab) and step 7 on 2026-12-23 at 00:41 (the netlists of commit ecd6c97). Step 7 gives 49.16 to 50.66% with a second draw of samples.

## Cause

In step 4 the pins were centred, and the sigma of the figure rose from 0.13 to 0.33%. The worst of four pins then falls below 50% in some samples and above it in others, so the figure spreads over the range of the four pins (about 0.45%) as well as over one pin's own spread. In step 3 the pins sat 0.26% high, the figure always took the highest pin, and its mean (50.52%) left too little room. Moving the centre cannot meet the row while one pin's duty sigma is near 0.2%.

## Fix

We cut the spread of each pin instead. The NAND and one inverter halved the buffer's own duty sigma (note "Gated buffer sizing for I to Q skew at the pins"), and a larger converter output stage drives the wider NAND input with a faster edge. In step 6 the highest and lowest pins have sigmas of 0.11 and 0.09%, and the row is met with the pins centred. Step 7 gave back part of the output stage for quad_skew (note "quad_skew at a second draw of samples") and still meets the row.

The two output pfets are now set for 50% at ss. The pins read 50.16 / 49.95 / 49.79% at tt / ss / ff without mismatch (quad deck, 2026-12-23, commit ecd6c97).
