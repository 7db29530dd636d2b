# CML quadrature divider layout

The divider is the one block that we draw. layout/quad_div.tcl places the kit's Magic device generators, wires them with fixed coordinates and labels the ports, and `make layout` writes build/layout/quad_div.gds. The sign-off extracts capacitance only and simulates that netlist in place of spice/quad_div.spice, which no longer carries estimated wire loads.

![Divider layout](plots/quad_div_layout.png)

The picture is drawn from the GDS by layout/plot_layout.py (`make layout-plot`).

## Floorplan

The I latch sits left of the quadrature axis and the Q latch right of it, drawn as mirror images. The tail mirror fills the middle of the lower half, and the four load resistors stand above it under the vdd strap. The output bus runs across the whole cell between the latches and the resistors.

Each latch is two rows. The clock quad is the lower row, next to the clock bars along the lower edge of the cell, and the track and hold quads form the upper row, with the track quad on the outer side. Two metal2 lines between the rows carry tracki and holdi (trackq and holdq on the Q side) from the clock drains to the latch sources.

| port | layer | place |
|---|---|---|
| vdd | metal1 | strap over the resistors, 27.4 by 3 um |
| vss | metal1 | guard ring, 2 um wide along the lower edge |
| inp, inn | metal2 | clock bars along the lower edge, labelled 2.5 um left and right of the axis |
| ib_cml | metal1 | lower edge, 12 um left of the axis |
| ip, in, qp, qn | metal2 | right edge, on output tracks 3, 4, 2 and 1 |

The cell is 71.2 by 38.8 um, and the sign-off gives 2790.1 um2 of area.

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

A p+ tap ring surrounds the cell (metal1, 1 um wide, 2 um along the lower edge), and a 1.6 um tap strip stands on each side of the tail block. Every nfet body and the resistors' body is the substrate, which is tied to vss alone.

- The vdd strap on metal1 joins the four resistor heads and is 3 um wide for 2 mA.
- The tail sources share a metal2 plate 5.2 um high over the tail block, which drops through 1.2 by 4.8 um via1 arrays onto the two tap strips. Each strip carries about 1.05 mA of vss current to the ring, about 0.66 mA per um of metal1.
- Each tail drain leaves through a 2 um via2 bar onto a 0.5 um metal3 line.

## Extracted netlist

`signoff run signoff/quad_div.toml --only drc,lvs,pex` on 2026-12-23 at commit 90d66e4 gave zero DRC errors in the kit's KLayout deck and in Magic's full rules, and an LVS match of 19 devices (parallel fingers merged) and 9 ports. The extracted netlist holds 176 devices, one for each finger, and 88 capacitors, 320.9 fF of wiring in all. The load resistors are extracted as sky130_fd_pr__res_high_po_5p73 with l = 7.53 um, the width-specific model of the same device.

| net | wiring (fF) | of which to vss (fF) |
|---|---|---|
| inp / inn | 23.2 / 23.3 | 7.9 / 8.0 |
| ip / in / qp / qn | 32.8 / 33.8 / 33.1 / 33.3 | 15.6 / 15.4 / 14.9 / 15.9 |
| ib_cml | 53.1 | 38.2 |
| vdd | 9.0 | 8.8 |
| taili / tailq | 63.1 / 63.1 | 38.0 / 38.3 |
| tracki, trackq | 17.2 each | 2.0 each |
| holdi, holdq | 15.8 each | 1.6 each |

The schematic used to assume 10 fF on each clock input and 6 fF on each output. The outputs carry more than five times that. By our estimate from Magic's sidewall and fringe values, about a quarter of it is the 66 um output bus with its shields, and the rest is the devices' own strips, gate buses and via stacks.

## Skew of the extracted divider

We ran the quad bench with the divider's extracted netlist in place of its schematic, and the converters and their loads as schematics (`signoff sim` of the quad bench at ss on a copy of the configuration whose quad_div cell has this layout, 2026-12-23, layout at commit 90d66e4). The divider still divides at 2.4 and 4.2 GHz, the bench's extremes. The schematic column's nominal figures come from the same bench with `--schematic`, and its spreads from the conv-skew-mismatch note and the results table of the README.

| figure at ss | schematic | extracted divider |
|---|---|---|
| skew_cml_ps, no mismatch | 0.00 | -0.13 |
| skew_ps at the converters, no mismatch | -0.03 | -0.27 |
| skew_cml_ps, sigma of 30 samples | 0.47 | 1.15 |
| skew_ps, sigma of 30 samples | 0.88 | 1.24 |

The systematic skew was -1.55 ps on the first layout and is now -0.13 ps (quaddiv-extracted-skew note). The spread is the concern. Mean and 3 sigma of skew_cml_ps reach -3.58 and +3.32 ps, outside the specification's 3 ps for quad_div_skew if the divider's own bench reads the same figure. The wiring on the outputs sets most of it. On the layout just before the half-length metal (commit 78afa99, sigma 1.22 ps), removing the capacitors on the four outputs alone, with the same samples, brought sigma down to 0.65 ps, and removing those on the tail nodes left it at 1.19 ps. Each femtofarad on every output adds about 0.015 ps of sigma.

The samples follow the extracted netlist's device order, which changes whenever the layout moves a device. One earlier layout with about 6 fF more on each output (commit aad41b8) gave a sigma of 0.83 ps, so a new draw of 30 samples moves this figure by more than the last layout changes did.
