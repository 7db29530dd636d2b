# vco bench over its CPU budget

## What we saw

The first complete vco bench run at tt took 656.6 s of CPU in 34 oscillator starts, and the second (with the core trim search running up to cur 7) took 826.0 s in 36, against 8 minutes a corner. Each start cost 2.5 to 13 s of netlist expansion and parsing before any simulation, depending on the machine's load.

## Cause

Every operating point was its own ngspice run, each parsing the kit again, and each ran 10 to 13 ns.

## Fix

- Each of the two parallel sessions now runs several operating points in turn, with `alter` on the control sources and a fresh start-up for each, so the kit is parsed once a session, not once a point.
- Runs that read only a frequency stop at 7.5 ns (5 ns of settling, 2.5 ns measured); runs that read amplitude, stress or phase stop at 10.5 ns.
- The band bank is fitted in 1/f^2 from the single-bit bands, and only the pair with the least fitted overlap is measured in each mode.

With these changes the three corners took 786.7 s (tt), 687.4 s (ss) and 739.3 s (ff) on a loaded machine, still over budget, because the searches started from interim presets. After model/presets.py was filled from those runs, the same bench at tt took 361.2 s in 33 starts and gave the same figures.
