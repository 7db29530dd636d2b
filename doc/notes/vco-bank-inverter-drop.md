# Band bank drains held low by their inverters

## What we saw

In the first attempt at the start-up drift, the band bank's divider resistors were cut to 20 kohm for bit 4 (and 40, 80 and 160 kohm for bits 3 to 1), with the 1 um inverters left as they were. In a 250 ns oscillator run at ss (band 5, cur 7, tail 3, schematic, 2026-12-22) the off drain dp4 settled at 0.705 V, not at vdd/2 (0.854 V), and the frequency sat about 5 MHz away from the next attempt's.

## Cause

Each divider hangs from its bit's inverter output (off), so that an on bit's drains go to ground. A 1 um PMOS at 1.7 V has about 2 kohm on-resistance, so with 85 uA into the two 40 kohm dividers of bit 4 the inverter output drooped by a few hundred mV.

## Fix

The PMOS of each inverter now scales with its divider current (2, 2, 4, 8 and 16 um for bits 0 to 4), which keeps the drop near 1% of the rail. After the change dp4 settles at 0.836 V at ss.
