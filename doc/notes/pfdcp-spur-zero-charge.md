# Spur read on a cycle that carried net charge

## What we saw

The pfdcp bench read the reference spur from the 100 MHz line of the pump current in the compared cycle nearest zero charge. That cycle sat a few picoseconds from the zero-charge offset, and its line followed the net charge, not the pump's mismatch. At ff two runs of the same cell 30 minutes apart gave -68.5 and -76.3 dBc. In the tt run of 2026-12-22 at 23:32 UTC (`signoff sim` of the pfdcp bench, tree of commit 4672392, schematic) the nearest cycle sat at -11.68 ps against a zero-charge offset of -7.47 ps, and its line of 0.1009 uA gave -79.14 dBc.

## Cause

A cycle whose net charge is Q has a 100 MHz line of about 2|Q|/T. At 121 uA, 4.2 ps of offset is 0.51 fC and a line of 0.10 uA, which is the whole of what the bench read. The line that the pump's mismatch leaves at zero charge is some twenty times smaller.

## Fix

Each of the three compared cycles now gives its line as a complex amplitude against its own reference edge, and a straight line through the three against their offsets is read at the fitted zero-charge offset (`pfdcp.line_at`). The same tt run gave 0.0044 uA there and -106.39 dBc, near the first-principles estimate of about -110 dBc. The bench prints the nearest cycle's figure beside it as spur_cycle_dbc. The line is taken on the waveform's own time points, because a few picoseconds of net charge fall between the points of a fixed 5 ps grid.
