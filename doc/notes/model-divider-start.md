# The divider-delay run found no operating point at ff

## What we saw

At ff the first KVCO run with the TSPC divider attached (band 13, vctrl 0.952 V) had used over 5 CPU minutes without finishing, where the same run at tt took about 40 s. A copy of its deck stopped in the operating point: dynamic and true gmin stepping and source stepping all failed (singular matrix at a varactor gate). Run of 2026-12-22 at 01:37, schematic.

## Cause

The deck starts the tank with a 0.4 V differential kick and the CML divider's outputs 20 mV apart near vdd, all as .ic values. The oscillator decks without the TSPC divider solve with these values at every corner. With the divider and its dummy inputs attached, the divider's values gave no operating point at ff.

## Fix

With the TSPC divider attached, the deck now sets only the tank's kick, and the kick starts the CML divider. The copy of the ff deck then finished in 71 CPU s, with fb_clk rising at 10.79 ns and a delay of 603 ps from the tank crossing.
