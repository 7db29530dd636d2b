# Reference amplifier headroom

The V-to-I reference holds vdd/4 (0.43 to 0.47 V) on the source of an nfet follower, so the amplifier input sits near 0.45 V and its output must reach the follower gate, about 1.0 V.

## What we saw

Our first amplifier was a single stage: an lvt pfet input pair with an nfet mirror load, driving the follower gate directly. The feedback node settled 9 to 14 mV below vref at tt, so the reference current was 2 to 3% low. The pair's common source sat at about 1.25 V, which left the output-side pfet with 0.25 V across it, near its saturation edge. The stage gain fell to about 12, and the mirror's drain-voltage mismatch added a systematic offset on top.

Making the pair smaller to raise its source, or the follower wider to lower its gate, did not help. Both moved the error by a few mV at most.

We had also assumed a pfet_01v8 threshold near 0.5 V. In this kit a 7/1.5 um pfet_01v8 carries only 10 nA at 0.8 V of gate drive, so the regular pfet is unusable for a pair at this common mode, and the mirrors and the beta multiplier use pfet_01v8_lvt.

## Fix

We moved to two stages. The first stage keeps the lvt pfet pair, and a common-source nfet with an lvt pfet load drives the follower gate, which can now go to within 0.3 V of vdd. The second-stage device runs at twice the current density of the mirror load, so the systematic offset cancels. A 1 pF Miller capacitor with a 10 kOhm zero resistor gives 87 to 89 degrees of phase margin at 5.4 to 6.5 MHz over tt, ss and ff. The feedback node now matches vref within 0.1 mV at tt.
