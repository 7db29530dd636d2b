# Threshold settled too slowly after a level change

## What we saw

The amp_settle deck (benches/amp_cmp_tb.sp, tt, schematic, 2026-12-22) moves every level bit from 0 to 1 at 20 ns and samples the threshold just before each strobe. With a 0.25 pF capacitor on the threshold and a copy of the ripple filter behind it, the threshold was still rising by 1.1 mV every 10 ns at 225 ns, about 5 mV short of its final 1.0336 V. The approach had a time constant of about 52 ns, so a jump of the level needed some 350 ns to come within a quarter of a fine step, against the calibration's 16-cycle wait of 160 ns.

## Cause

The capacitor was there to match the hold capacitor, so that the StrongARM's kick was common mode. It charges through the tap resistance (up to about 75 kOhm at the top taps) and the four transmission gates of the tree.

## Fix

The preamplifier now keeps the kick off both nodes, so the threshold capacitor and the threshold's copy of the ripple filter were removed. The same deck then gave 84.9 ns at tt. The trips at codes 120 and 127 moved by -1.0 and -2.0 mV (amp bench, tt, same day).
