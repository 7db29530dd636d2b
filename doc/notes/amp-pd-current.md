# The comparator's detector draws current in power-down

## What we saw

Run C5 (`.ci/run` on a clean clone of commit 230b2de, 2026-12-22, schematic) gave pd_current of 24.67 / 22.35 / 33.50 uA (tt / ss / ff), against 1.30 / 4.36 / 0.39 uA in run C4, and pd_current_hot 108.4 uA at the fast process and 105 C (66.9 uA in the review). The row (50 uA) still holds at the three corners.

A scratch copy of the pd deck with the comparator and the VCO on their own supply meters (tt, same day) put 23.21 uA in the comparator and 1.38 uA in the VCO, of 24.67 uA in all. At tt and 105 C the comparator drew 26.83 uA and the VCO 10.80 uA.

## Cause

The new detector and its replica are biased by resistors to vss (50 kOhm droop on the hold node, 7 kOhm under the replica), not by ib_cmp, so pd, which stops ib_cmp, does not stop them. With pd high the tank rests near mid-rail, and the followers under it conduct into those resistors.

## Fix

pd now clamps the tank to vss (two 1 um nfets in vco_core), so the followers and the replica have no gate drive. The pd deck also started the tank at mid-rail and read the comparator while its common-mode node was still falling (100 ns), and it now starts the tank at vss. The comparator's share in the pd deck (commit 6844b70, 2026-12-23, schematic) is 0.003 / 0.024 / 0.001 uA at tt / ss / ff and 1.02 uA at ff and 105 C (pd-hot-leakage note). The cell needed no pd input.
