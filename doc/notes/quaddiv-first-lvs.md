# Divider layout: the first LVS runs

The first two LVS runs of the drawn divider failed, once on a slip in the script and once on the circuit itself.

## I side drawn at positive x

The first extraction (`signoff extract`, 2026-12-23) reported 10 low-Vt devices in the layout against 4 in the schematic (parallel ones as one), 20 nets against 15, three low-Vt gates too many on inp and inn, and one source too few on vss.

The script kept the device centres of the I latch as negative numbers and then multiplied them by the side's sign, which is -1 for I. Both latches were drawn, but each on the other's side, so the tail line that starts at the outer clock device began 3.3 um short of it and left the outer clock device's sources open.

The centres are now distances from the axis, always positive, and every x coordinate of a latch is the distance times the sign.

## The Q track pair is not the mirror of the I track pair

The second run matched every device but two. The layout held one nfet with drain qp and gate ip and one with drain qn and gate in, where the schematic has xtq1 (drain qn, gate ip) and xtq2 (drain qp, gate in).

The two latches are drawn as mirror images, and the script gave the Q track pair the same output tracks as the I pair. The loop's one inversion makes that wrong. xti1 takes its gate from qn, which is the fourth output track on the I side, while xtq1 takes its gate from ip, which is the third track on the Q side. The mirror holds for the drains, the hold pairs and the clock pairs, but not for the gates of the track pairs.

The latch procedure now takes the gate tracks of its track pair as an argument ({4 3} for I, {3 4} for Q). Both sides still have one pair of gate stubs to track 3 and one to track 4, so the stub lengths are the same. The planted layout fault (the quad_div_crossed_track_gates patch) puts this slip back.
