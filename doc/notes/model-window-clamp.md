# The pump-window clamp gave charge back to C1

## What we saw

The logic's cocotb cold start at ss spent 23.8 us in the lock step, and the sampled model alone, started at band 12 with vctrl at vmid, took 13.5 us to reach 64 consecutive near samples from a phase error of -4.9 ns, against 1.95 us from -1 ns (tests/cases/logic_ss.json, model only).

## Cause

The first model held vctrl inside the pump window by moving the filter's total charge after each pulse. A long pulse drops Icp times R (about 5 V) across R, so vctrl left the window by far more than the pulse's own charge could explain, and the correction put back about 9 pC into C1. Each wide pulse of the pull-in then pushed vctrl the wrong way.

## Fix

The pump now loses its current at the window's edge, so vctrl stops there for the rest of the pulse while C1 goes on charging through R, the same state equations as under the hold switch. The segment is cut exactly where vctrl reaches the edge. The same ss case now takes 1.76 us from -1 ns, 2.87 us from +4.9 ns and 2.69 us from -4.9 ns.
