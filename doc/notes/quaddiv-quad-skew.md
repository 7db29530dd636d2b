# quad_skew with the extracted divider

With the divider at 1.4 mA a latch and simulated from its extracted layout, the quad bench of the montail configuration misses quad_skew at ss. The divider's own row, quad_div_skew, holds with room to spare.

## What we saw

Every run is the quad bench at ss with 30 samples on 2026-12-23, starting from commit 0023fa1. The last two ran on copies that were not committed.

| run | skew_ps, mean minus and plus 3 sigma (ps) | sigma of skew_ps (ps) | sigma of skew_cml_ps (ps) |
|---|---|---|---|
| extracted divider (06:28 UTC) | -3.31 / +3.10 | 1.068 | 0.404 |
| schematic divider of the same sizes, `--schematic` (06:35 UTC) | -2.66 / +2.50 | 0.860 | 0.383 |
| extracted divider at 1.5 times the current, scratch copy (06:39 UTC) | -3.43 / +2.95 | 1.065 | 0.422 |
| extracted divider with the 48 capacitors on its outputs deleted, copy of the first run's decks (06:45 UTC) | -3.05 / +3.13 | 1.030 | 0.322 |

pin_skew (-3.65 and +3.53 ps) and pin_duty (49.17 and 50.48%) hold in the first run.

## Cause

We split each sample's skew_ps into the divider's part (skew_cml_ps) and the converters' part (the difference). In the first run the converters' part has a sigma of 1.125 ps and a correlation of -0.32 with the divider's part. A divider without any skew would still leave -3.53 and +3.22 ps at 3 sigma, so no change to the divider can meet the row with these samples.

The schematic run looks better mainly because it draws different samples for the converters. The kit's mismatch is drawn device by device in netlist order, and the extracted divider puts 176 devices ahead of the converters where the schematic puts 19. The correlations show it. Between the extracted run and the schematic run the converters' parts have a correlation of -0.04. Between the two extracted runs at 1.4 and 1.5 times the current, which both hold 176 divider devices, it is 0.89.

The outputs' wiring has only a small share. With every capacitor on the four outputs deleted, and the same samples, the converters' part fell from 1.125 to 1.046 ps.

## Attempts

1. 1.4 times the divider's current, drawn and committed: -3.31 / +3.10 ps.
2. 1.5 times the current, on a scratch copy: -3.43 / +2.95 ps. The converters' part rose to 1.18 ps and the divider's mean moved to -0.26 ps.
3. No wiring on the outputs, on copied decks: -3.05 / +3.13 ps. No layout of these sizes can do much better.

The limit is the converters' own mismatch. This draw gives their part a sigma of about 1.1 ps, against 0.91 ps in the schematic run above, and the note "quad_skew at a second draw of samples" already found the row holding by only 0.13 ps at another draw. A further gain needs the converters' front end to match better.

## A third draw

The configurations now simulate the divider from Magic's netlist with each device's fingers merged, 15 devices in place of 176 (note "Divider layout: simulation time of the extracted netlist"). The circuits are the same, but the converters draw other samples. The quad bench at ss with 30 samples (2026-12-23, 07:23 UTC, commit of the merged netlist) then gave -2.97 / +2.68 ps at 3 sigma, with sigma 0.94 ps for skew_ps and 0.55 ps for skew_cml_ps, so the row holds by 0.03 ps. The three draws of the converters' samples at these sizes (0.86, 1.07 and 0.94 ps of sigma) show that the row sits at its limit, and it stands as an open design point in the pending list until the converters match better.
