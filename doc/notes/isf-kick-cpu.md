# Kick bench over its CPU budget

## What we saw

The isf bench must stay within 8 CPU-minutes a corner. At tt (2026-12-22, schematic) the first versions took far more:

| version | transients | CPU (s) |
|---|---|---|
| PWL kicks, 40 ns pilot and fallback runs, three kick runs and a run without kicks of 87 ns | 6 | 627 (stopped on a kick window) |
| Gaussian kicks, same plan with 77 ns runs | 6 | 563 |
| kicks 0.95 ns apart, next phase first, first kick at 6 ns | 6 | 580 |
| no pilot run, fallback run of 20 ns | 5 | 565 |

A copy of one 77 ns run without kicks took 76 s when run on its own (about 1 s a simulated ns), while inside the bench the same runs cost 1.8 to 2.3 s a simulated ns. The machine's load average was 12 to 13 on 8 cores during these runs.

## Cause

Every kick run, and the run without kicks that it is compared with, must be as long as the whole kick train, so the cost is four times the train plus the start-up of each run (about 16 s of CPU for the first nanoseconds from the initial kick). Planned phases made each kick wait half a period on average. The CPU time of each step also grows with the machine's load.

## Fix

- Gaussian charge pulses from a behavioural current source, which add no breakpoints.
- Each run takes the pending kick whose phase comes next, which waits about a tenth of a period a kick at any frequency from 2.9 to 3.5 GHz.
- Kicks 0.9 ns apart, the least that keeps the 0.85 ns fit window after a kick clear of the next one, and the first at 6 ns.
- The run without kicks gives the phases for the schedule, so there is no pilot run, and the fallback run is 20 ns.

The bench then took 508 s at tt, 479 s at ss and 514 s at ff (runs ending 01:14, 01:23 and 01:32 UTC), and 558 s at tt in a rerun ending 01:43 UTC, at load averages of 12 to 13. That is still over the budget at tt and ff under that load.
