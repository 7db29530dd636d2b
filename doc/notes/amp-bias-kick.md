# Moving drains kicked the string current

## What we saw

Scratch transients at ss (1.71 V, 105 C, schematic, 2026-12-22), code 120:

- After the tank started, the threshold above the replica fell from 710.9 to 704.3 mV over 150 ns with the amplitude held, and a step of the amplitude from 1.90 to 1.76 V moved it by 1.3 mV for about 100 ns.
- With the preamplifier's tail moved onto its own 100 kOhm and 1 pF filtered gate, the threshold still drifted by 0.5 mV over the first 600 ns (tt), enough to move the bench's late trips by about 1.4 mV against its early ones.

## Cause

The droop mirror's drain is the hold node and the preamplifier tail's drain follows the inputs, and both mirrored ib_cmp with the string's own mirror. Their overlap capacitance (about 2 and 8 fF) put a charge on ib_cmp at every move of the hold node, and the string current moved by about 0.2% with it. The filtered gate only spread that charge over its own 100 ns.

## Fix

The droop is now a resistor, with no gate to kick. The tail mirrors its own diode, fed from ib_cmp through an nfet and a pfet mirror at 5 uA, so a kick reaches ib_cmp only across three gates. In the final bench the stepped and held trips of code 120 differ by 0.05% at every corner.
