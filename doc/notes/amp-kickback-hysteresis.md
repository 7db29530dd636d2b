# Kickback made the trip depend on the last decisions

## What we saw

With the StrongARM's lvt input pair (w=4) on the hold and threshold nodes, two runs of the amp bench at tt (schematic, 2026-12-22) disagreed by 2.7% at the high codes. Bisecting from the high end of the bracket, codes 102 and 109 tripped at 1.7712 and 1.8006 V. Bisecting from the low end, so that most decisions passed, they tripped at 1.7231 and 1.7516 V. Code 0 moved by only 0.9 mV. The second run also had the kit's finger binning switched on (set ngbehavior=hsa), which cannot explain a shift at the high codes alone. A trace at code 77 showed the threshold node kicked down by 6.4 mV at each strobe and creeping up by about 1 mV a strobe after a run of passes.

## Cause

Each evaluation kicks both comparator inputs. The peak node is restored by the followers at the next tank peak, but the threshold node recovers only through the tap resistance (about 20 ns at the top taps). The kick depends on which side wins, so the threshold's state before a strobe depends on the recent decisions. The high taps have the most resistance and moved most.

## Fix

An lvt nfet preamplifier (20 uA tail, 60 kOhm res_high_po loads, gain about 15) now sits between the two nodes and the StrongARM. The kick lands on its resistive outputs, which recover within a ns, and the StrongARM's inputs sit near 1.2 V, so its worst decision at tt fell from 2.2 ns to 0.6 ns. The preamplifier left a uniform gain error of -1.55%, which the string lengths now take out (doc/notes/amp-level-gain.md).
