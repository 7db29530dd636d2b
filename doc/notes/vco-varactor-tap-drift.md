# Slow frequency drift after start-up

## What we saw

After the 4 pF MIM capacitors went onto the varactor taps, the whole-PLL runs at tt (band 9, cur 4, tail 4, schematic, 2026-12-22) showed the tank frequency, corrected for vctrl, rising from 3.1990 GHz (5 to 15 ns) to 3.2030 GHz (115 to 125 ns) and still rising. At ss in run C1 the loop bench saw 3.1995 GHz (10 to 30 ns) rising to 3.2030 GHz after 200 ns. That drift alone moved a 100 ps phase step by about 13 ps a cycle in the runs started in lock. Widening the ladder to 1.41 um shortened it only in part.

To find the cause we ran the VCO alone with its real loads (bias block, comparator, quadrature divider, four converters), vctrl at vdd/2 from a source through 1 kohm, the preset codes, the usual tank kick and `.options klu`, for 250 ns. The frequency is taken from the rising zero crossings of the tank in 10 ns windows, and every node below is averaged over the same windows. We probed the taps vb0 to vb2, the gates gp0 to gp2, the off drains of the band bank (dp1 and dp4, and dp3 in the later runs), vt and, in the later runs, ib_vco. The final value is the mean of the last 40 ns.

Before the change (schematic, 2026-12-22):

| corner, codes | 10 to 20 ns | 40 to 50 ns | 240 to 250 ns | still moving at 250 ns |
|---|---|---|---|---|
| ss, band 5, cur 7, tail 3 | 3191.49 MHz | 3192.38 MHz | 3194.25 MHz | +0.015 MHz in 10 ns |
| tt, band 8, cur 7, tail 3 | 3203.29 MHz | 3203.19 MHz | 3204.47 MHz | +0.015 MHz in 10 ns |

The probes showed three slow nodes at ss:

- The off drains of the band bank were pulled far below vdd/2 in the first cycles. The kick's overshoot takes one side of the tank to -0.89 V in the first cycle and dp4 to -0.58 V, which forward-biases the drain junctions. dp4 averaged 0.67 V over the first 10 ns and was still at 0.81 V after 250 ns, with a time constant of about 160 ns behind its 100 kohm. This was the largest part of the drift.
- The gates were pulled down by up to 0.19 V and settled through the 50 kohm feeds with about 20 ns.
- The taps took part of the gates' charge, dipped by 2.5 mV and took about 200 ns to recover through the ladder.

## Fix

- Band bank: the divider resistors now scale inversely with the bit's capacitance (10, 20, 40, 80 and 100 kohm for bits 4 to 0), so every off drain settles in about 7 ns. The inverters that feed the dividers are widened in step (16 um for bit 4), so that the divider keeps the drain at vdd/2.
- Varactor: the feeds are 20 kohm, the ladder is 5.64 um wide (about 160 uA at tt, taps under 3 kohm) and the taps carry no capacitors. The gate charge then settles through the feed and the ladder in about 9 ns and is never stored on a tap. The DC taps moved by under 3 mV (0.670, 1.058 and 1.352 V at tt with the header's drop).
- Every one of these currents is cut by pd through the bias header (see the pd-current note).

The varactor branch that vctrl sees is faster too. An AC run of the bias block and the VCO alone (tt, band 9, vctrl at vmid, schematic, 2026-12-22) fits it as 0.352 pF in parallel with 0.213 pF through 47.5 kohm (10.1 ns), where the old leaves give 0.357 pF and 0.194 pF through 96.7 kohm (18.7 ns).

After the change (schematic, 2026-12-22, 250 ns each):

| corner, codes | 10 to 20 ns | 40 to 50 ns | final | worst deviation from 40 ns on | CPU |
|---|---|---|---|---|---|
| tt, band 8, cur 7, tail 3 | 3214.61 MHz | 3214.66 MHz | 3214.81 MHz | 0.155 MHz | 246 s |
| ss, band 5, cur 7, tail 3 | 3205.12 MHz | 3205.95 MHz | 3206.19 MHz | 0.247 MHz | 277 s |
| ff, band 14, cur 2, tail 3 | 3202.42 MHz | 3202.76 MHz | 3202.94 MHz | 0.188 MHz | 287 s |

What is left after 40 ns settles with about 30 ns and follows vt and ib_vco. At ss the mirror's gate node (4,160 um of L = 1 um devices at cur 7, fed by the 100 uA diode) sits 0.9 mV low at 10 to 20 ns while vt falls by 43 mV from its operating point, and the tail current recovers at the diode's pace.

The same codes now oscillate 6 to 12 MHz higher than before, partly because the old runs had not settled. In short runs at 40 ns, putting the 4 pF tap capacitors back lowered the frequency by about 4 MHz at ss, and 50 kohm feeds in place of 20 kohm lowered it by about 4 MHz at tt. The vco bench was rerun at all three corners after the change.

## Attempts on the way

| attempt | ss, deviation at 40 to 50 ns | why it was not kept |
|---|---|---|
| bank resistors 20 to 160 kohm, tap capacitors removed, 20 kohm feeds, ladder 5.64 um | -0.71 MHz | the 1 um inverters could not source the divider current, so dp4 settled at 0.705 V (see the bank-inverter note) |
| the same with wider inverters and the tap capacitors back | -0.62 MHz (tt -0.23 MHz) | the drains still took about 14 ns, and the taps about 35 ns behind their 4 pF |
