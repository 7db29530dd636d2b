# Divider layout: skew of the extracted divider

The schematic divider has no systematic I to Q skew, and the first extracted layout had 1.5 ps of it. Every run below is the quad bench at ss (`signoff sim` on a copy of the configuration whose quad_div cell has the drawn layout, converters and loads as schematics, 2026-12-23). skew_cml_ps is read at the divider's outputs.

## What we saw

| layout | skew_cml_ps, no mismatch | sigma of 30 samples |
|---|---|---|
| schematic | 0.00 | 0.47 (conv-skew-mismatch note) |
| commit 1be70d2, first shielded bus | -1.55 | 0.78 |
| clock bars mirrored (not committed alone) | -0.74 | |
| commit aad41b8, matching strips | -0.13 | 0.83 |
| commit 78afa99, shields 0.6 um off | -0.13 | 1.22 |
| commit 90d66e4, half-length metal1 | -0.13 | 1.15 |

## Cause

We looked for the asymmetry in the extracted capacitors under the divider's four-phase rotation (ip to qp to in to qn, tracki to trackq, holdi to holdq, taili to tailq, inp to inn). A symmetric layout has equal capacitors along every orbit. We then replaced chosen orbits by their mean in the extracted netlist and reran the bench.

- Averaging every orbit gave 0.006 ps, so the devices themselves were symmetric.
- The clock bars ran in the same order across the whole cell, inp above inn. inp sat closer to the tail lines and inn to the ring, so the I clock devices and the Q clock devices saw different inputs. Mirroring the bars took the skew from -1.55 to -0.74 ps.
- Averaging the gate to source orbits of the track and hold pairs alone gave -0.05 ps (the track pairs alone -0.48 ps, the hold pairs alone -0.31 ps). In an A, B, B, A quad the bars of the B devices face the source strip of the neighbouring A device, and the bars of the A devices face nothing, which gave B about 1 fF more gate to source coupling. Because the loop's inversion ties the track devices of the two latches to different phases, that p to n difference became an I to Q skew.
- The remaining orbits (the output bus crossover and the outputs' load to vss) account for about 0.1 ps.

## Fix

The clock bars swap at the axis, and a source strip beside the bar of each end device gives A and B the same neighbour. The systematic skew is now -0.13 ps.

The spread did not follow. It comes mostly from the wiring on the outputs, about 33 fF on each against the 6 fF that the schematic assumed (table in "CML quadrature divider layout", section Extracted netlist). On commit 78afa99, removing only the outputs' capacitors from the same netlist brought sigma from 1.22 to 0.65 ps with the same samples, and removing only the tail nodes' left it at 1.19 ps. Three changes aimed at the outputs' load:

1. The vss shields moved from 0.3 to 0.6 um off the tracks, which took about 2.6 fF off each output.
2. Half-length metal1 on the clock and latch strips took about 3.8 fF more off each output. With the same samples sigma went from 1.22 to 1.15 ps.
3. Dropping the shields altogether took 4 fF more off each output but brought back the bus's coupling from ip to qp, which the other phases do not have. The systematic skew went to -0.60 ps and sigma to 1.11 ps, so mean and 3 sigma reached -3.93 ps against -3.58 ps with the shields. We kept the shields.

With sigma near 1.15 ps the divider's mean and 3 sigma are -3.58 and +3.32 ps. A sigma of 0.96 ps or less would meet 3 ps, which at about 0.015 ps per femtofarad means taking some 13 fF more off each output. The bus is about 9 fF of the 33 fF, so the layout alone cannot find that much. The rest lies in the devices' own strips, gate buses and via stacks, and beyond them in the circuit's sizes and currents.

## The spread at 1.0 mA a latch

On the divider's own configuration the quaddiv bench read a sigma of 1.22 ps at ss over 30 samples on commit 90d66e4, against 0.49 ps on the schematic. We took that extracted netlist apart with 12 fixed seeds, the same samples in every run, in ngspice with the sign-off's .spiceinit (quaddiv bench at ss, 2026-12-23).

- The spread is the duty part of the rising-edge skew. The rising-edge skew had a sigma of 1.06 ps, the falling-edge skew 0.87 ps and their mean only 0.34 ps. Each output's duty had a sigma of 0.21%, against 0.12% with the wiring removed.
- Offsets of the track pairs dominate. 5 mV on one Q track device moved the rising skew by 0.7 ps. The Q latch is clocked while the I outputs are still slewing, so an offset in its track pair moves the instant at which it resolves, and the wiring on the outputs slows that slew.

With the same 12 seeds:

| change to the extracted netlist of commit 90d66e4 | sigma of skew_ps (ps) |
|---|---|
| none | 1.06 |
| every wiring capacitor removed | 0.64 |
| load resistors shortened from 7.53 to 6.0 um alone | 1.12 |
| wiring on the four outputs halved | 0.81 |
| tails and latch pairs 1.3 times wider, loads 1.3 times lower | 0.59 |
| the same at 1.4 times | 0.52 |
| the same at 1.5 times | 0.49 |

Scaling the clock pairs as well gained only 0.02 to 0.03 ps. They load the tank, so they kept their size.

## Fix: 1.4 times the current

The tails, the track and hold pairs and the load conductance are now 1.4 times the first cut's (table in "CML quadrature divider layout", section Floorplan). The swing and the pairs' overdrive stay as they were, and the outputs slew faster against their wiring. The taller fingers added about 4 fF to each output (36.8 to 38.1 fF).

On the redrawn layout (commit 0023fa1, 2026-12-23) the quaddiv bench at ss over 30 samples gives a mean of +0.046 ps and a sigma of 0.403 ps, so mean and 3 sigma lie at -1.16 and +1.26 ps and quad_div_skew is met. Without mismatch the skew is -0.040, -0.099 and -0.016 ps at tt, ss and ff.

A scratch copy of the same layout at 1.5 times the current (6 um fingers, 5.02 um loads, not committed) gave a divider sigma of 0.42 ps at ss on the quad bench, against 0.40 ps at 1.4 times. The extra 0.1 times buys nothing that these 30 samples can show, so the divider stays at 1.4 times.
