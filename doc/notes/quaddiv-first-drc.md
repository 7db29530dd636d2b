# Divider layout: the first DRC run

The first layout that passed LVS failed DRC with 46 errors in the kit's KLayout deck and 1,172 in Magic's full rules (`signoff run signoff/quad_div.toml --only drc,lvs,pex`, 2026-12-23, before the layout's first commit). Four causes covered all of them.

- Metal1 spacing (m1.2, met1.2). Via1 on a source or drain strip was drawn with 0.06 um of metal on every side, 0.38 um wide on a 0.23 um strip, and the gate side bar stood 0.255 um from the strip centre, which left 0.065 um. Magic's via1 of 0.26 um already holds the cut's enclosure, and the rule asks for the extra 0.03 um in one direction only, so strip vias now carry metal beyond the cut along the strip only. The side bars moved to 0.3 um from the outer strip, which leaves 0.17 um to the via.
- Wide metal2 spacing (m2.3ab, met2.3b). The source band of a latch quad joined to its track line, and the tail block's vss plate, are wider than 3 um in both directions, so they need 0.28 um to other metal2, and the bands stood 0.18 um apart. The source and drain bands now stop 0.25 um from the device centre, 0.38 um apart.
- Metal3 area (m3.6, met3.6). The metal3 landing of a via2 and via3 stack at the output bus crossover was 0.44 um square, 0.19 um2 against 0.24 um2. The stacks there are now 0.52 um square.
- Tap contact outside its diffusion (licon.7, li.5). The tap procedure shrank its contact by 0.2 um from x1 and x2 without sorting them, so the tap strip on the I side, given from right to left, had a contact wider than its p+ diffusion. The procedure now sorts its corners first.
