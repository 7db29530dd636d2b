# PFD flip-flop re-armed itself after reset

Our first phase detector used a NOR-gate master-slave flip-flop per side, with the reset on the slave and on the master.

## What we saw

At zero offset each output fired twice per cycle. The reset pulse (about 180 ps) ended before the master latch had cleared, so the slave was set again from the master and a second, shorter pulse followed.

## Fix

We moved to the six-NAND edge flip-flop of the 7474 arrangement with D tied high. Its clear acts on the set latch, the clear latch and the output latch at once, and the set latch cannot fire again until the clock has gone low. The reset only has to outlast two gate delays, and the loop through the done inverters gives it more than that.
