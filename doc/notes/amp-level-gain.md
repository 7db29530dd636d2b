# Trip points off the level table

The string is sized from the detector's measured transfer and the string current (10.40 uA at tt), and then trimmed on the amp bench at tt (schematic, 2026-12-22). Each trim changed the lengths of spice/amp_cmp.spice.

## What we saw

- Without the preamplifier, code 0 tripped at 0.9159 V against 0.900 V in the table then in use (+1.8%), and code 77 near 1.58 V against 1.546 V.
- With the preamplifier, codes 0, 102, 109 and 127 all tripped 1.55% low (0.9156, 1.7430, 1.7719 and 1.8460 V against 0.930, 1.7704, 1.7997 and 1.875 V).
- After the string was lengthened by that ratio, codes 102, 109 and 127 landed within 0.9 mV, but code 0 tripped at 0.9444 V, 14.4 mV high.

## Cause

The first error came from the StrongARM's kick on the threshold node (doc/notes/amp-kickback-hysteresis.md). The second is a gain error of the preamplified path, close to a fixed share of the level. The third is the detector's transfer, which we had fitted at 0.8, 1.3 and 1.8 V. Near 0.93 V the peak node moves only about 0.22 V per volt of amplitude (the code 0 trip moved 28.8 mV for 6.3 mV at the tap), so the fit over-corrected the lowest segment.

## Fix

The coarse segments were scaled to take out the -1.55%, using the fitted slope at each level, and the first segment was then shortened by 0.93 um to move code 0 down by 14 mV. Results at every corner are in doc/comparator.md.

After the detector was rebuilt (cascode, resistive droop, hold reset, replica at about 30 uA), the string was trimmed the same way from the transfer measured at tt: every tap from the held transfer, the fine segments to 159 Ohm for 0.27% at a slope of 0.394, and a second pass on the measured tap voltages. The bench then gave trips within 0.5 mV of the table at tt (doc/comparator.md).
