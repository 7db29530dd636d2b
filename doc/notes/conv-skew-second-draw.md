# quad_skew at a second draw of samples

The converters now drive the gated buffer's NAND, which is much wider than the first cut's, and the pins pushed the converter's output stage up to 8/22.4 um. With the default draw of 30 samples at ss every row held (quad_skew -2.58 and +2.38 ps at 3 sigma, commit 9101df6). We repeated the run with `--seed 2`, because the same row had moved by up to 0.5 ps between draws before (note "Converter sizing for I to Q skew under mismatch").

## What we saw

With the second draw quad_skew read -2.91 and +3.03 ps at 3 sigma (sigma 0.99 ps, 2026-12-23 at 00:17, commit 9101df6), so the row was missed. One sample read +2.88 ps, against +2.48 ps for the converters before the buffer change. The pin rows held (pin_skew -3.13 and +3.17 ps, pin_duty 49.29 and 50.69%).

## Cause

We read each converter's delay from its differential input crossing to its output in every sample. Its sigma at ss rose from about 0.78 ps with the first-cut converter output stage and the 17 um NAND input to 0.86 ps with the 8/22.4 um stage and the 29 um NAND input. Both are loads on the converter, the NAND on its output and the output stage on the self-biased stage's node ap.

## Attempts

Each attempt ran the quad deck at ss with the second draw (`--seed 2`, 30 samples) from a scratch copy of the netlists on 2026-12-23.

| attempt | change | quad_skew at 3 sigma (ps) | sigma (ps) |
|---|---|---|---|
| 1 | NAND clk input 10.08/12 um instead of 13.44/16 um | -2.83 / +2.95 | 0.96 |
| 2 | preamplifier current 25% higher (tail 0.4 kOhm, loads 0.96 kOhm) | -2.84 / +2.98 | 0.97 |
| 3 | output stage at L = 0.25 um and 1.5 times the width | stopped, converter delay sigma 0.9 to 1.5 ps | |
| 4 | output stage 6/16.4 um and the NAND of attempt 1 | -2.76 / +2.87 | 0.94 |

Attempt 3 loaded ap with 2.5 times the gate area and the converter delay grew from 139 to 195 ps, so we stopped it after about 22 samples of each draw.

## Fix

Attempt 4 is kept. With the default draw it gives quad_skew -2.48 and +2.28 ps, pin_skew -3.48 and +3.49 ps and pin_duty 49.25 and 50.63%, and with the second draw -2.76 and +2.87 ps, -3.11 and +3.09 ps and 49.16 and 50.66% (same netlists as commit ecd6c97). The row holds at both draws, but with only 0.13 ps to spare at the second. The converters' own spread is now the limit, and a further gain needs a change to the converter's front end rather than to its loads.
