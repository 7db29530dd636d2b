# The start-up figure passes with a dead beta multiplier

## What we saw

While we chose a planted circuit fault, we moved the gate of the start-up branch's sense device (xsdn) from vbn to vbp in copies of the bias bench's deck, as `signoff sim` had written it (ngspice on the schematic, runs FT7 at tt, ss and ff, 2026-12-23). In the zero state vbp sits near vdd, so the sense device holds the start-up node low and the kick never fires.

The copy ramped with pd low then stayed in the zero state at every corner, yet the deck printed a start-up time that meets row bias_startup at tt and ff.

| corner | ib_vco, clean (uA) | ib_vco, sense on vbp (uA) | startup_ns, sense on vbp |
|---|---|---|---|
| tt | 103.3 | 0.0000087 | 0 |
| ss | 83.7 | 0.00071 | 4747 |
| ff | 128.8 | 0.0000001 | 124 |

The copy released from power-down started within 29 to 77 ns, and the two vmid copies, which start from an operating point with the supply already up, gave the same vmid_settle_ns as the clean deck (1512.8 / 2171.9 / 1052.4 ns). So the whole bias bench passes at tt and ff with a start-up branch that does nothing.

## Cause

The deck takes 90% of the ramped copy's own current between 6 and 7 us as its threshold. A copy that never starts crosses 90% of its own leakage almost at once, or wherever that leakage drifts, and the 4747 ns at ss is such a drift, not a start. No row reads the output currents.

## Fix

Open. The threshold should come from a current that does not depend on the copy under test, for instance the released copy's, so that a ramped copy that never starts fails the row. The planted circuit fault was placed in the vmid follower instead (montail_vmid_follower_tail), which row vmid_settle catches.
