# Tail code choice too deep for the slow corner

## Seen

The first run of the logic through the OpenROAD flow (run FL0, flow/run.sh by hand on 2026-12-23, routed logic, parasitics from global routing) missed setup by 8.20 ns at the slow library corner (ss, 100 °C, 1.60 V) with the 5% derate. Three endpoints failed, tail[0] to tail[2] of amp_cal, all from the pass vector of the tail code search. OpenRCX on the routed wires gave -7.60 ns. The path ran through about 60 cells and 17 ns of logic, and the flow's timing repair could not close it. Every other path met, the closest by 0.30 ns.

## Cause

PICK takes the middle of the longest run of passing tail codes. The function walked the eight codes in order with a run-length count, a 4-bit compare and a start register at each step, which synthesis turns into a chain of eight adders and comparators. pass gets its last bit on the edge that enters PICK, so the whole chain has one reference period.

## Fix

longest_middle now tests every window of passing codes at once, from the longest window down, and takes the first window of the greatest length whose codes all pass. That window is the first longest run, so the choice is the same. Yosys's SAT proof (miter of the old and new function, read with read_slang) and an Icarus loop over all 256 values of pass found no difference, including the unused value for no passing code. No cycle count changed. In run FL3 the worst setup slack at the slow corner is 0.80 ns, at the out_en port, and the tail code endpoints are no longer among the worst. The reset test (run FL4) and the logic bench (run FL5) were run again on the changed RTL.
