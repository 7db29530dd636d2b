# OpenROAD flow over its CPU line

## Seen

The logic's flow has 300 CPU seconds in the plan's CPU table. The first run (FL0, flow/run.sh by hand, 2026-12-23, stock sky130hd settings with 35% utilisation, density 0.55, two threads) took 6 minutes 16 seconds and about 680 CPU seconds to a routed database. Global routing took 143 CPU seconds, 118 of them pin access, and detailed routing 461, of which 116 were pin access again and the rest seven router iterations from 784 violations after the first.

## Cause

On sky130hd both the global and the detailed router's stages run the detailed router's pin access, which costs about a minute for this block's 2,000 cells and 150 to 200 distinct cell placements. Cells placed side by side multiply the access patterns. The platform leaves every layer 80% of its capacity in global routing, so nearly all signal wiring went to met1 and met2 (30% use against 2 to 4% on met3 and met4), which the cells' pins and the rails already crowd, and the router began with hundreds of met1 shorts.

## Attempts

1. Two sites of padding on each side of every cell, 30% utilisation, density 0.45, and no timing repair after global routing, whose repair was not needed. Pin access fell to about 60 CPU seconds in each stage and the router started from 569 violations. The whole flow took 354 CPU seconds on a quiet machine.
2. The global router leaves 20% of met1 and 40% of met2 to signals (flow/fastroute.tcl), so that met3 and met4 carry the long wires. The router starts from about 350 violations and converges in four iterations. 263 CPU seconds on a quiet machine, 359 in the bench run FL1 half an hour later with the same iteration counts.
3. The detailed router takes one access point a pin (-min_access_points 1), which cut its pin access from about 70 to 25 CPU seconds and its first iteration by half, and 22 families of rarely used complex AND-OR cells are kept out of synthesis at about 1% more area, which leaves 150 distinct placements in place of 177. Runs FL2 and FL3 took 192 and 264 CPU seconds (128 and 169 s of wall time) with the same router iteration counts, so the difference is the machine's speed.

Reusing global routing's pin access in the detailed router (-no_pin_access) saves another minute, but failed in one trial: a diode that the antenna repair added after the pin access had no access point (DRT-0218). It is not used.

## Result

The bench stays under its 300 CPU seconds at the speeds seen so far, with about 12% to spare on the slower day. Global routing's pin access (45 to 66 CPU seconds) is the largest part left, and the stock flow gives no setting for it.
