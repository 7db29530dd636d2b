# CML quadrature divider layout

The divider is the one block that we draw. layout/quad_div.tcl places the kit's Magic device generators, wires them with fixed coordinates and labels the ports, and `make layout` writes build/layout/quad_div.gds. The sign-off extracts capacitance only and simulates that netlist in place of spice/quad_div.spice, which no longer carries estimated wire loads.

![Divider layout](plots/quad_div_layout.png)

The picture is drawn from the GDS by layout/plot_layout.py (`make layout-plot`).

## Floorplan

The I latch sits left of the quadrature axis and the Q latch right of it, drawn as mirror images. The tail mirror fills the middle of the lower half, and the four load resistors stand above it under the vdd strap. The output bus runs across the whole cell between the latches and the resistors.

Each latch is two rows. The clock quad is the lower row, next to the clock bars along the lower edge of the cell, and the track and hold quads form the upper row, with the track quad on the outer side. Two metal2 lines between the rows carry tracki and holdi (trackq and holdq on the Q side) from the clock drains to the latch sources.

Each latch runs on about 1.4 mA (1.48 mA at tt, 1.27 mA at ss and 1.70 mA at ff, from the quaddiv bench's supply current). The tails, the track and hold pairs and the load conductance were scaled together from the first cut's 1.0 mA, which keeps the swing and the pairs' overdrive and makes the outputs faster against their wiring (note "Divider layout: skew of the extracted divider"). The clock pairs and the diode kept their sizes, because the clock pairs load the tank.

| device | schematic | drawn as |
|---|---|---|
| xtaili, xtailq | 246.4/0.25 um, 44 fingers (15.4 times the diode) | two 22-finger halves of 5.6 um fingers |
| xbias | 16/0.25 um, 4 fingers | two 2-finger halves of 4 um fingers |
| xclki, xholdi, xclkq, xholdq | low-Vt 36/0.15 um, 12 fingers | two 6-finger halves of 3 um fingers |
| xti1, xti2, xhi1, xhi2, xtq1, xtq2, xhq1, xhq2 | 22.4/0.15 um, 4 fingers | two 2-finger halves of 5.6 um fingers |
| xrip, xrin, xrqp, xrqn | res_high_po 5.73 by 5.38 um (357 ohm) | one body each |

The diode keeps its 4 um fingers in the middle column of the 5.6 um tail rows, and the ib_cml ring reaches down to its gate contacts.

| port | layer | place |
|---|---|---|
| vdd | metal1 | strap over the resistors, 27.4 by 4.2 um |
| vss | metal1 | guard ring, 2 um wide along the lower edge |
| inp, inn | metal2 | clock bars along the lower edge, labelled 2.5 um left and right of the axis |
| ib_cml | metal1 | lower edge, 12 um left of the axis |
| ip, in, qp, qn | metal2 | right edge, on output tracks 3, 4, 2 and 1 |

The cell is 71.2 by 39.65 um, and the sign-off gives 2850.9 um2 of area (2790.1 um2 at 1.0 mA a latch).

## Matching

- The tails are a cross-quad. Each tail is two 22-finger halves on a diagonal of a 2 by 2 array (taili upper left and lower right, tailq the mirror), and the diode is two 2-finger halves in the middle column, so both tails and the diode share one centroid. Every outer strip of the block is vss.
- Each clock pair is interdigitated as clock, hold, hold, clock of 6-finger low-Vt halves, and each track pair and hold pair as A, B, B, A of 2-finger halves.
- The load resistors of a latch stand side by side, and the two pairs are mirror images (rin, rip, rqp, rqn from the left). A row of four cannot be both mirrored and common-centroid, and we kept the mirror because the I and Q outputs must see the same load.
- Every device of a quad has the same wiring. Gate contacts are joined above and below the diffusion and by a bar on the side that faces the nearer end of the quad. An inner device's bar faces its neighbour's source strip, so each end device gets a metal1 strip on the quad's source net beside its bar. Without it the A and B devices of a pair differ by about 1 fF of gate to source coupling.
- Metal1 covers the lower half of each source strip and the upper half of each drain strip of the clock and latch devices, where the vias land. The other half is carried by local interconnect alone, which adds a little series resistance that a capacitance-only extraction does not see, and takes about 3.8 fF off each output.

## Clock inputs and outputs

The two clock bars run under all eight clock devices. On each side the clock devices take the upper bar and the hold devices the lower one, so the upper bar is inp on the I side and inn on the Q side. The bars change places at the axis, inp on metal3 and inn on metal1. From the axis, inp runs as far to xclki on the left as to xholdq on the right, and inn likewise to xholdi and xclkq. The hold devices' stubs are 0.8 um longer, because they cross the upper bar to reach the lower one. The tank connects at the axis.

The four output tracks run between five vss shields, 0.6 um off each track. From the bottom, the tracks carry in, ip, qp and qn left of the axis and qn, qp, ip and in right of it, so that each latch's own outputs take tracks 1 and 2 on its own side. In the middle in and ip change tracks on metal3, and qn and qp on metal4 over a shield.

## Taps and straps

A p+ tap ring surrounds the cell (metal1, 1 um wide, 2 um along the lower edge), and a 2.03 um tap strip stands on each side of the tail block. Every nfet body and the resistors' body is the substrate, which is tied to vss alone.

- The vdd strap on metal1 joins the four resistor heads and is 4.2 um wide for the 2.8 mA of both latches (2.96 mA at tt and 3.39 mA at ff).
- The tail sources share a metal2 plate 6.6 um high over the tail block, which drops through 1.2 by 6.4 um via1 arrays onto the two tap strips. Each strip carries about 1.5 mA of vss current to the ring at tt, about 0.75 mA per um of metal1. The strips cannot grow further, because they sit between the ib_cml ring and the matching strips of the outer clock devices.
- Each tail drain leaves through a 2 um via2 bar onto a 0.5 um metal3 line.

## Extracted netlist

`signoff run signoff/quad_div.toml --only drc,lvs,pex,faults` on 2026-12-23 at 06:24 UTC, at commit 0023fa1, gave zero DRC errors in the kit's KLayout deck and in Magic's full rules, an LVS match of 19 devices (parallel fingers merged) and 9 ports, and caught the planted fault (quad_div_crossed_track_gates) by LVS. The extracted netlist holds 176 devices, one for each finger, and 86 capacitors, 376.1 fF of wiring in all. The load resistors are extracted as sky130_fd_pr__res_high_po_5p73 with l = 5.38 um, the width-specific model of the same device.

| net | wiring (fF) | of which to vss (fF) |
|---|---|---|
| inp / inn | 23.3 / 23.4 | 8.1 / 8.1 |
| ip / in / qp / qn | 36.8 / 38.1 / 37.2 / 37.5 | 15.7 / 15.5 / 15.0 / 16.0 |
| ib_cml | 64.3 | 45.8 |
| vdd | 10.1 | 9.8 |
| taili / tailq | 79.1 / 78.9 | 51.8 / 51.9 |
| tracki, trackq | 19.9 each | 2.3 each |
| holdi, holdq | 18.7 each | 2.0 each |

Each output carries about 4 fF more than at 1.0 mA a latch (32.8 to 33.8 fF at commit 90d66e4), from the longer drain and source strips of the 5.6 um fingers. By our estimate from Magic's sidewall and fringe values, about a quarter of the outputs' wiring is the 66 um output bus with its shields, and the rest is the devices' own strips, gate buses and via stacks.

The benches do not simulate that netlist of one device a finger, which made every deck that holds the divider half again as slow (note "Divider layout: simulation time of the extracted netlist"). `make layout` extracts the GDS with Magic itself (layout/extract.tcl, the same capacitance-only extraction with every coupling capacitor) and layout/merge_fingers.py writes each device's parallel fingers as one device with nf set to their count, which gives the schematic's 15 transistors and 4 resistors with all of Magic's capacitors. Both configurations name it as the divider's extracted netlist (build/layout/quad_div_extracted.spice), and the pex check holds it to the schematic and to Magic's capacitance. The tables below were made with the netlist of one device a finger, before that change.

## Skew of the extracted divider

The quaddiv bench of the divider's own configuration reads the skew at the divider's outputs, loaded by the four converters and their next stages as schematics. Every run below is from commit 0023fa1 on 2026-12-23.

| figure (quaddiv bench) | tt | ss | ff |
|---|---|---|---|
| skew_ps, no mismatch | -0.040 | -0.099 | -0.016 |
| swing_mv, no mismatch | 1293.6 | 1209.9 | 1314.7 |
| idd_div_ma, no mismatch | 2.96 | 2.54 | 3.39 |

At ss over 30 samples (06:25 UTC) skew_ps has a mean of +0.046 ps and a sigma of 0.403 ps, so mean and 3 sigma lie at -1.16 and +1.26 ps, and quad_div_skew is met. swing_mv runs from 1090.6 to 1260.0 mV. At 1.0 mA a latch (commit 90d66e4) the same bench gave a sigma of 1.22 ps.

The quad bench of the montail configuration simulates the same extracted divider with the converters, buffers and bias as schematics. It divides at 2.4 and 4.2 GHz, the bench's extremes, at every corner.

| figure (quad bench) | tt | ss | ff |
|---|---|---|---|
| skew_ps, no mismatch | -0.101 | -0.175 | -0.063 |
| skew_cml_ps, no mismatch | -0.040 | -0.100 | -0.016 |
| pin_skew_ps, no mismatch | -0.104 | -0.181 | -0.061 |
| pin_duty_pct, no mismatch | 50.197 | 49.971 | 49.842 |
| duty_min_pct / duty_max_pct | 50.008 / 50.017 | 50.035 / 50.062 | 49.743 / 49.751 |

| quad bench at ss, 30 samples (06:28 UTC) | mean | sigma | mean - 3 sigma | mean + 3 sigma | limit |
|---|---|---|---|---|---|
| skew_ps (quad_skew) | -0.109 | 1.068 | -3.31 | +3.10 | ±3 ps |
| skew_cml_ps | +0.046 | 0.404 | -1.16 | +1.26 | |
| pin_skew_ps (pin_skew) | -0.056 | 1.197 | -3.65 | +3.53 | ±5 ps |
| pin_duty_pct (pin_duty) | 49.83 | 0.219 | 49.17 | 50.48 | 49 to 51% |

quad_skew is missed with the extracted divider, although the divider's own sigma of 0.40 ps is close to the 0.38 ps that the resized schematic gives. The converters set the figure (note "quad_skew with the extracted divider").

## Range and delay against the schematic

`make quaddiv-range` runs the quaddiv deck without mismatch at input frequencies from 1.6 to 6.5 GHz at each corner, on the extracted netlist with merged fingers and on the schematic of the same sizes (2026-12-23, 08:20 UTC). Both divide by two in quadrature at every frequency and corner tried, so the drawn divider's range still covers the specification's 2.6 to 3.8 GHz with room on both sides. The wiring costs speed, which shows in the delay from the clock's crossing to the I output and in the swing at the top of the range.

| corner | delay at 3.8 GHz, extracted / schematic (ps) | swing at 6.5 GHz, extracted / schematic (mV, differential peak to peak) |
|---|---|---|
| tt | 58.8 / 49.3 | 701 / 949 |
| ss | 72.0 / 60.0 | 522 / 799 |
| ff | 47.7 / 40.1 | 881 / 1091 |

In the loop bench of run C13 the delay from the tank to the feedback edge, through the divider, a converter and the TSPC divider, is 750.9 / 1008.7 / 564.8 ps (tt / ss / ff), against 748 / 1007 / 561 ps with the schematic divider at 1.0 mA a latch in run C8.

The merged netlist reads a nominal skew of +0.19 / -0.21 / +0.21 ps at the converters in run C13, where the netlist of one device a finger read -0.10 / -0.18 / -0.06 ps. The two netlists hold the same devices and wiring capacitors. They differ in how the junction areas are booked (Magic's raw extraction puts the area of a shared diffusion on one finger, where the sign-off's netlist gives each finger its own) and in the kit's width terms for a merged device. We have not separated the cause, and take the difference, about 0.3 ps, as the uncertainty of the extracted figures.
