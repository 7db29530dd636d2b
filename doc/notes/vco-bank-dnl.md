# VCO band bank step error at the MSB

## What we saw

With every bank bit built from identical unit capacitors and switches, the step from band 15 to band 16 was 34.7 MHz against about 25 MHz for its neighbours. An AC test of the bank gave bit weights of 0.92, 0.97, 0.99, 1.00 and 1.01 of their ideal share.

## Cause

Each switched node has two 200 kohm res_high_po bias resistors whose parasitic capacitance (several fF) is the same for every bit. That fixed capacitance is a larger share of the off-state capacitance in the small bits, so they switch less capacitance per unit than the large bits.

## Fix

We trimmed the MIM area of each bit (unit side 5.236 um for bit 0 down to 5.044 um for bit 4). The AC test now gives steps between 21.22 and 21.30 fF at every code boundary we measured, including 15 to 16, and the transient steps at vctrl 0.9 V are 27.2 MHz (15 to 16) and 26.2 MHz (16 to 17). A change of the bias resistors needs a new trim.
