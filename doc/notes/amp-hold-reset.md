# Hold-node reset needed a faster detector

## What we saw

All runs are scratch transients of the comparator with the bias block at ss (1.71 V, 105 C, schematic, 2026-12-22), code 120, strobes of 10 ns every 50 ns as the logic gives them.

- Without a reset, the old detector (0.25 pF hold, 5 uA droop) took about 70 ns after a step from 1.90 V down to 1.76 V to come within 0.1 mV of its settled level. The tail decayed about threefold every 10 ns.
- With a reset added (a 20 kOhm switched onto the hold node from the decision to the strobe's fall), the hold node dropped about 190 mV at each strobe and was still 0.67 mV short at the filter's output 30 ns after the strobe fell.

## Cause

The followers conduct only near each tank peak, so the hold node's last approach to its level, from above or below, has a time constant of the hold capacitance over the droop current times an effective voltage of some 50 to 100 mV. At 0.35 pF (with the old filter capacitor) and 5 uA that is several ns, and the 2 ns filter behind it adds its own tail.

## Fix

The hold capacitor became 0.1 pF and the droop a 50 kOhm resistor (about 17 uA at 1.8 V of amplitude), the filter 20 kOhm and 0.05 pF, and the reset a second 50 kOhm switched in parallel. The same run then gave a hold node within 0.1 mV about 15 ns after the reset ended, and the filtered node within 0.05 mV after 20 ns. The filtered sawtooth at the preamplifier is about 0.1 mV. The droop became a resistor because the mirror that set it kicked ib_cmp at every reset (doc/notes/amp-bias-kick.md).
