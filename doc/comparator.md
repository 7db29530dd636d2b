# Amplitude comparator

The comparator (spice/amp_cmp.spice, one leaf cell) tells the calibration whether the tank amplitude exceeds a threshold chosen by a 7-bit code. Two lvt nfet followers on the tank charge a 0.25 pF hold capacitor to the peak of the swing. A copy of the detector, biased at the tank's common mode through two 200 kOhm resistors, gives the replica node, which is where the detector would sit at zero amplitude. A res_high_po string hangs on the replica node and carries a copy of ib_cmp, so every tap sits a fixed resistance times that current above it. A transmission-gate tree picks the coarse tap, and the fine code picks the point where the string current leaves the string, which lifts every tap by one fine segment a code. The hold node passes through a 20 kOhm, 0.1 pF filter, which takes out its droop sawtooth (doc/notes/amp-detector-ripple.md). An lvt preamplifier (gain about 15) then compares it with the tap, a StrongARM decides on each rising edge of the strobe, and a NAND latch holds ok until the next strobe. The preamplifier keeps the StrongARM's kickback off the two high-impedance nodes (doc/notes/amp-kickback-hysteresis.md), so the threshold node needs no capacitor and settles quickly after a level change.

ib_cmp is the reference's vdd/4 across R_ref, mirrored, so the taps are a fixed fraction of vdd set by the ratio of the string to R_ref. To move the full scale, every string length is scaled alike. The detector followers sit in isolated p-wells on deep n-well with the body on the source, which the layout must keep.

## Ports

| port | direction | meaning |
|---|---|---|
| vdd, vss | supply | |
| inp, inn | in | tank nodes |
| ib_cmp | in | 10 uA from the bias block (source into the cell) |
| strobe | in | a decision on each rising edge |
| level0 .. level2 | in | fine bits (level0 is the LSB) |
| level3 .. level6 | in | coarse bits |
| ok | out | high when the amplitude exceeds the level, valid after the strobe |

## Levels

The level table is `levels(vdd)` in model/comparator.py. It gives the trip amplitude (differential peak) of every code and is what the calibration model uses. The levels follow vdd.

| codes | level at 1.8 V |
|---|---|
| 0 to 7 | 60% of 1.55 V plus one fine step a code |
| 8 to 15 | 76% plus fine steps |
| 16 to 127 | 91% to 121% in coarse steps of eight fine steps |
| fine step | 0.27% of 1.55 V (4.185 mV) |
| STRESS_CODE (109) | 1.800 V at tt, 1.890 V at ff |

The two lowest coarse taps are far apart and the others are exactly eight fine steps apart. The table therefore rises with every code, and the fine step holds from 1.41 V to 1.88 V at tt (1.34 to 1.78 V at ss, 1.48 to 1.97 V at ff). The VCO bench's provisional tuned amplitudes of the same day (about 1.39 V at ss, 1.54 to 1.69 V at tt, 1.85 to 1.95 V at ff) lie inside. A fine step is well under the smallest tail-over-fallback gain, and the comparator's offset is the same for the fallback and the tail decisions because they use the same taps.

The string is sized from the detector's transfer measured at tt (the peak node rises about 0.445 V per volt of amplitude at 1.3 to 1.8 V, and about 0.22 V near 0.93 V), then trimmed on the amp bench at tt so that the measured trips land on the table (doc/notes/amp-level-gain.md).

## Use

- The latch powers up in either state, so ok means nothing before the first strobe.
- After the largest jump of the level (code 0 to 127) the threshold comes within a quarter of a fine step of its final value in the time given under Results (settle), which must stay under the 16-cycle wait of the calibration.
- The detector needs more than one strobe period to follow a step of the amplitude down, and at ss a large step up as well (doc/notes/amp-falling-step.md). At tt and ff three strobes suffice, well inside the calibration's 16-cycle wait after every change of cur, tail code or mode. At ss that wait has not been checked (see Results).
- The top of the table (1.875 V at tt) lies above STRESS_CODE, so that L_fb plus a margin of one or two fine steps fits under it at every corner.

## Results

From the `amp` command bench (model/amp_bench.py) and the `amp_settle` deck (benches/amp_cmp_tb.sp), schematic with estimated wire loads, run with `signoff sim` on a scratch configuration of bias and amp_cmp on 2026-12-22. A 3.2 GHz tank stand-in at 0.79 V common mode drives inp and inn through 50 Ohm a side, the strobe comes through 50 Ohm with 50 ps edges, and ok drives a 5 fF MIM load.

The amp bench bisects the trip of each code within one transient (a bracket of ±7% of the level, then 8 halvings), with the 100 MHz strobe running throughout. The fine step is the trip of code 127 less that of code 120, over 7. The offset is the largest difference between a measured trip and `levels(vdd)` at codes 0, 120 and 127. The settle figure is the time from a jump of the level from code 0 to code 127 until the threshold, sampled before each strobe, stays within a quarter of a fine step (0.47 mV) of its value 215 ns after the jump.

| figure | tt | ss | ff |
|---|---|---|---|
| levels(vdd) at codes 0 / 120 / 127 (V) | 0.9300 / 1.8457 / 1.8750 | 0.8835 / 1.7535 / 1.7813 | 0.9765 / 1.9380 / 1.9688 |
| trip at code 0 (V) | 0.92975 | 0.91466 | 0.95968 |
| trip at code 120 (V) | 1.8442 | 1.7808 | 1.9375 |
| trip at code 127 (V) | 1.8715 | 1.7964 | 1.9683 |
| bisection resolution at code 127 (mV, each side) | 0.52 | 0.49 | 0.54 |
| fine step (mV) | 3.89 | 2.23, not settled (see below) | 4.39 |
| fine step (% of 1.55 V times vdd/1.8) | 0.251 | 0.151, not settled | 0.270 |
| offset (mV) | -3.6 (code 127) | +31.2 (code 0) | -16.8 (code 0) |
| decision time, worst (ns) | 0.49 | 0.66 | 0.42 |
| threshold settle after code 0 to 127 (ns) | 84.9 | 124.9 | 54.9 |
| CPU of the amp bench (s) | 138.2 | 196.7 (one bracket run again) | 128.0 |

At tt and ff the trips of the upper codes sit within 3.6 mV of the table, and the fine step is at most 0.27% of the nominal level scale. Code 0 does not follow vdd: it trips 31 mV (3.5%) above the table at ss and 17 mV (1.7%) below it at ff, because the detector's own offset does not scale with the supply, and it is the largest share of the lowest level.

The ss figures of the upper codes are not settled. With a two-strobe wait after a step down, code 120 tripped at 1.7530 V and code 127 at 1.7808 V. With the three-strobe wait of the final bench they trip at 1.7808 and 1.7964 V, and the fine step taken between them (2.23 mV) is half the design value, so the detector at 105 C has still not followed the bisection's steps down. Slow rises bend the bisection the other way, so the run gives no bound either. The bench must hold each amplitude longer at ss, and whether the calibration's 16-cycle wait is enough there has not been simulated. Until then the ss trips of the upper codes are not figures of the circuit.

The offset is common to the fallback and tail decisions, because both use the same comparator and taps. What it moves is the stress check, and at ff, where the stress point lies, the upper codes hold the table within 0.5 mV.

The bench's step is 12.5 ps (25 a tank cycle). At tt a run with 6.25 ps gave the same decisions at all three codes. The amp bench takes 128 to 197 CPU seconds a corner on the loaded machine, over the minute that the CI budget allows it.
