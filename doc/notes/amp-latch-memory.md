# Latch load made the decision remember the last one

## What we saw

With the hold reset in place, the amp bench at tt (schematic, 2026-12-22) found the trip of code 120 at 2.0763 V when the amplitude was held, and at 2.0871 V when every trial came from 8% higher after 160 ns, a difference of 0.52%. A scratch run at a fixed 2.0765 V passed when the decisions before it had passed and failed when they had failed. Both cases started from the same preamplifier output (-14 mV), and the StrongARM settled within 0.5 ns either way.

## Cause

The StrongARM's outputs drove the NAND latch directly. A NAND input's capacitance depends on the gate's output, which holds the last decision, so the two outputs saw unequal loads that favoured the last decision.

## Fix

Two inverters now stand between each StrongARM output and the latch, and before a decision both first inverters sit in the same state. The same fixed-amplitude run then failed after passes and after fails alike, and the bench's two trips of code 120 came within 0.06%.
