# Replica matching loop rang

## What we saw

A 10 uA, 2 ns kick into the replica node of the first pump rang with damping 0.20, 0.08 and 0.14 at vctrl 0.35 V, 0.9 V and 1.45 V, at 17, 26 and 22 MHz (tt, schematic, hand deck with the kit's corner header, 2026-12-22). The amplifier drove the sink gates through a 19 kOhm zero and a 3.2 pF integrator. The gates of the six-unit sink and its replica are about 1 pF, so the zero resistor and the gates made a pole near 8 MHz, below the loop's crossover. Above it the loop had two integrators and almost no phase margin.

## Attempts

| attempt | damping, worst of three vctrl (tt) | up/dn mismatch at 0.35 / 0.9 / 1.45 V (tt) |
|---|---|---|
| sink gate as a 20 uA diode fed by the amplifier, 1 pF replica node | no ringing (1.0) | -0.06 / 0.16 / 2.13% |
| 10 uA diode at half the unit, 4 pF replica node | no ringing (1.0) | -0.35 / 0.12 / 1.92% |
| integrator with a 17.8 kOhm zero and 5 pF, lvt follower into a sink-unit diode, 4 pF replica node | 0.71 | 0.13 / 0.09 / 1.24% |

The diode gate alone is stable, but its finite gain leaves the replica node a few mV off vctrl. At the top of the pump window the source is near its headroom, so those mV move its current by 2%. The mismatch figures of the first two rows come from runs with the hsa binning mode (see "Bench results depend on the finger binning mode"). Without it the same cells read -1.6 and -7.0% at 0.9 V and 1.45 V.

## Fix

The third row is in the cell. The follower puts the sink gates behind a low impedance, so the integrator keeps its single zero and the gates' pole moves far above the crossover. The pfdcp bench gives a worst damping of 0.71 at tt, 0.63 at ss and 0.83 at ff (ring near 1.7 to 4.2 MHz), and at most 1.24% mismatch over the window at all three corners.
