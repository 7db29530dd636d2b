# Reset NAND load skewed the late pulse

## What we saw

With the reset NAND driven straight from the two state nodes, the difference between the up and dn pulse widths was 1.25 to 1.3 times the input offset for offsets of 10 to 80 ps. That alone makes the charge per cycle grow 1.25 times as fast as Icp times the offset. The late side's state node carried the NAND input and was kicked by it as the NAND switched, so its pulse started late.

## Fix

Each state_bar now drives its own small done inverter, and only the done nodes reach the reset NAND. The pulse difference became 1.00 times the offset at the rising edges, with 0.05 to 0.08 of the offset left at the falling edges.
