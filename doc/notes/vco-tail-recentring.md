# Tail banks centred on the amplitude's top

## What we saw

The design review found the amplitude falling from tail code 0 to code 7 at every corner, with the top below code 0 at tt. The banks had been centred on zero phase of each tail node's 2f0 voltage against the current into its resonator (coil, bank and wire). The pair's own capacitance and the off fallback switch, about 300 fF at tt, sit on the same node and were left out.

## Attempts

Each row is a vco bench run at tt (schematic, 2026-12-22), amplitudes settled, at the calibrated cur and the search band, vctrl at vmid.

| fixed MIM, NMOS and PMOS node | mirror base | amplitude at codes 0, 2, 4, 7 (V) | top | tail_fshift_mhz |
|---|---|---|---|---|
| 15.7 and 16.9 um (before) | 24 units | 1.7498, 1.7398, 1.7285, 1.7114 (8 ns reads) | below 0 | |
| 11.1 and 11.4 um (3.5 units less) | 24 units | 1.7137, 1.7169, 1.7143, 1.7020 | 2 | -31.3 |
| 8.5 and 8.0 um (5 units less) | 24 units | 1.7028, 1.7122, 1.7142, 1.7055 | 4 | -30.4 |
| 8.5 and 8.0 um | 28 units | 1.7476, 1.7552, 1.7539, 1.7442 | 2 (codes 2 and 3 within 0.2 mV) | -35.3 |

## Cause

Besides the missing node capacitance, the tail code pulls f0 down by 30 to 40 MHz from code 0 to code 7 at tt, about 1%. The main tank's parallel resistance rises with f, so at a fixed band and vctrl the amplitude carries a falling slope that moves the reported top about one code lower than the top at matched frequency.

## Fix

The fixed MIMs are 8.5 um (NMOS node) and 8.0 um (PMOS node) square, five units less than before. With the comparator's top level at code 97 the calibrated cur is 6 at tt, 7 at ss and 1 at ff, and the top lies at code 3, 2 and 4 (runs V7T, V6S and V6F, figures in the VCO document), inside the specification's codes 1 to 6. The amplitude is flat near the top (0.5% across the range at tt, 0.25% at ss), so the reported code moves by one or two with small changes of current.
