# PFD start state under mismatch

## What we saw

In a mismatch run, the current measurements read 0 uA on one side and the charge at zero offset was hundreds of fC. The DC operating point had left one output latch set, so a -6 ns offset was taken as +4 ns, and the long pulses came out on the other side.

## Fix

The testbench presets both output latches cleared with .ic. A real loop recovers from either start state after one reference cycle, so the cells have no reset input.
