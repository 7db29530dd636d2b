# Quad bench run time

The quad bench runs 30 times at ss for the mismatch row, so one run must stay near a minute of CPU.

## What we saw

The first version simulated five copies of the divider and converters with every next stage, one copy for each input frequency (2.2, 2.4, 3.2, 4.0 and 4.2 GHz), in one 9 ns transient. It took 470 CPU seconds at tt (2026-12-22). One copy alone took 32 s, of which about 20 s went to the four gated buffers.

## Fix

The deck now holds one copy and runs three transients in turn, changing the input frequency with alterparam: 5.5 ns at 3.2 GHz for skew, duty and current, then 3 ns each at 2.4 and 4.2 GHz for the division range, each at 50 steps a cycle of its own input. The range runs read from 1.25 ns, which leaves at least two output periods of every phase, and run with the gated outputs disabled, which keeps their clock inputs on the converters but stops their internal switching.

On a machine shared by many jobs (load average 13 to 14 on 8 cores), one run took 52 CPU seconds at ss, 75 s at tt and 92 s at ff (2026-12-22, counted over the whole signoff sim process, post script included). The mismatch row runs at ss only, so its 30 samples stay near the minute each, but tt and ff are over it. At ff the operating point of each of the three transients fails gmin stepping and needs source stepping, which is part of the extra cost and the next thing to look at.
