# Amplitude comparator

The comparator (spice/amp_cmp.spice, one leaf cell) tells the calibration whether the tank amplitude exceeds a threshold chosen by a 7-bit code. Two lvt nfet followers on the tank charge a 0.1 pF hold capacitor to the peak of the swing, and a 50 kOhm resistor drains it, so the hold node settles within a few ns of a change of the amplitude. A copy of the detector, biased at the tank's common mode through two 200 kOhm resistors, gives the replica node, which is where the detector would sit at zero amplitude. A res_high_po string hangs on the replica node and carries a copy of ib_cmp, so every tap sits a fixed resistance times that current above it. A transmission-gate tree picks the coarse tap, and the fine code picks the point where the string current leaves the string, which lifts every tap by one fine segment a code.

The hold node passes through a 20 kOhm, 0.05 pF filter, which takes out the droop sawtooth between tank peaks. An lvt preamplifier (gain about 7) compares it with the tap, a StrongARM decides on each rising edge of the strobe, and a NAND latch behind two inverters holds ok until the next strobe. The preamplifier keeps the StrongARM's kickback off the hold and threshold nodes (doc/notes/amp-kickback-hysteresis.md), and the inverters keep the latch's state off the StrongARM (doc/notes/amp-latch-memory.md).

As soon as the StrongARM has decided, a NAND of its two outputs switches a second 50 kOhm onto the hold node until the strobe falls. The hold node drops below the peak of the present amplitude and the followers charge it back within 20 ns, so every decision finds the node charged from below, whatever the amplitude was before (doc/notes/amp-hold-reset.md).

A cascode holds the followers' drains about 0.6 V under vdd. The tank's trough goes below vss, and with the drains at vdd a follower saw 2.01 V from gate to drain at 1.89 V (doc/notes/amp-detector-stress.md). The replica has the same cascode and draws about 30 uA, which makes its drift with temperature match the detector's (doc/notes/amp-level-temperature.md). The followers and cascodes sit in isolated p-wells on deep n-well with the body on the source, which the layout must keep.

ib_cmp is the reference's vdd/4 across R_ref, mirrored, so the taps are a fixed fraction of vdd set by the ratio of the string to R_ref. To move the full scale, every string length is scaled alike. The preamplifier's tail is fed through a separate pair of mirrors, so that its moving drain does not disturb ib_cmp and the string current (doc/notes/amp-bias-kick.md). The cell draws about 89 uA from vdd at tt, not counting ib_cmp.

The cell has no pd input. In power-down the VCO clamps the tank to vss and the bias block stops ib_cmp, so the followers, the replica and the string carry no current, and the cell draws 0.003 uA at tt and 1.0 uA at ff and 105 C (pd bench, schematic, commit 6844b70, 2026-12-23). The resistor-biased detector and replica drew 23 uA at tt while the tank rested near mid-rail (doc/notes/amp-pd-current.md).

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

The level table is `levels(vdd)` in model/comparator.py. It gives the trip amplitude (differential peak) of every code and is what the logic's bench and the loop model use. The levels follow vdd.

| codes | level at 1.8 V |
|---|---|
| 0 to 7 | 60% of 1.55 V plus one fine step a code |
| 8 to 15 | 76% plus fine steps |
| 16 to 127 | 91% to 121% in coarse steps of eight fine steps |
| fine step | 0.27% of 1.55 V (4.185 mV) |
| STRESS_CODE (97) | 1.749 V at 1.8 V, 1.837 V at 1.89 V |

The two lowest coarse taps are far apart and the others are eight fine steps apart, so the table rises with every code. The string was trimmed at tt so that the measured trips land on the table (doc/notes/amp-level-gain.md). The detector's transfer is nearly straight, about 0.395 V at the filtered hold node per volt of amplitude from 1.0 to 2.0 V, so the fine step is the same at both ends of the range.

The measured fine region (codes 16 to 127) runs from 1.362 to 1.809 V at ss and from 1.482 to 1.978 V at ff. The fallback amplitudes of about 1.35 to 1.95 V lie inside it, except for the lowest 12 mV at ss.

## Top level

The top, stress-safe level (STRESS_CODE, and the RTL's STRESS_LEVEL parameter) is code 97. It is set from the stress point at 1.89 V that the VCO bench measured (doc/vco.md, Stress point at 1.89 V). With the detector protected, the lowest stress point is 1.827 V, set by the VCO's varactor slices at ss and -40 C in tail mode. Code 97 trips 15 mV (3.6 fine steps) under it there. The margin covers the comparator's noise and mismatch, because the trips below were measured on the circuit.

| process, 1.89 V, -40 C | trip of code 97 (V) | trip of code 109 (V) | levels(1.89) at code 97 (V) |
|---|---|---|---|
| ss | 1.8120 | | 1.8370 |
| tt | 1.8144 | 1.8664 | 1.8370 |
| ff | 1.8415 | 1.8952 | 1.8370 |

These come from `measure_trips` (tank stand-in at 0.80 V common mode, schematic, commit 138e8d8, 2026-12-22 19:37 to 19:40). At ss the codes from 88 to 98 trip from 1.7740 to 1.8165 V, 4.1 to 4.6 mV apart.

## Use

- The latch powers up in either state, so ok means nothing before the first strobe.
- A decision needs the hold node recharged after the previous strobe's reset. The strobe must stay low at least 20 ns between decisions (the logic leaves 40 ns).
- After the largest jump of the level (code 0 to 127) the threshold comes within a quarter of a fine step of its final value in the settle time given under Results, well inside the calibration's 16-cycle wait.
- `measure_trips` in model/amp_bench.py bisects the trips of any list of codes at a given supply, temperature and common mode, on the transistor comparator and bias block. The VCO bench calibrates on it. It takes about 23 CPU seconds a code when several codes share a run, and about 33 for a run of one code.

## Results

From the `amp` command bench (model/amp_bench.py) and the `amp_settle` deck (benches/amp_cmp_tb.sp), schematic with estimated wire loads, commit 138e8d8, run with `signoff sim` on 2026-12-22 between 19:23 and 19:35. A 3.2 GHz tank stand-in at 0.79 V common mode drives inp and inn through 50 Ohm a side, the strobe steps through 100 Ohm onto 0.5 pF and then 50 Ohm (edges of about 110 ps), and ok drives a 5 fF MIM load.

The amp bench runs two transients at once. Each bisects the trips of two codes with the amplitude held, one strobe of 4 ns every 25 ns, from a bracket of ±3% of the level down to a half width of 0.3 mV. The second code's bracket is predicted from the first code's offset. After a change of the coarse bits the bench waits 100 ns, after the fine bits alone 40 ns.

- The fine step is taken within the top coarse group (codes 120 to 127) and the lowest fine group (codes 16 to 23), and fine_step_pct is the larger of the two as a share of 1.55 V times vdd/1.8.
- The step error compares two trips of code 120. The held trip is the bisection above. For the stepped trip, every trial holds the amplitude 8% higher for 40 ns after a strobe, steps down to the trial amplitude, waits the logic's 160 ns and decides on the next strobe. Its trials start at the held trip and gallop outwards by 0.6 mV, doubling, until they hold the trip, which they then halve to 0.6 mV. The figure is the magnitude of the difference as a share of the held trip.
- The offset is the largest difference between a measured trip and `levels(vdd)`.
- The stress figure is the largest voltage across two terminals of any device of the cell, with the tank stand-in at 1.95 V differential peak and 0.80 V common mode, vdd at 1.89 V and -40 C, code 127 and the strobe running, read over the last 50 ns of a 70 ns run.

| figure | tt | ss | ff |
|---|---|---|---|
| levels(vdd) at codes 16 / 23 / 120 / 127 (V) | 1.4105 / 1.4398 / 1.8457 / 1.8750 | 1.3400 / 1.3678 / 1.7535 / 1.7813 | 1.4810 / 1.5118 / 1.9380 / 1.9688 |
| trip at code 16 (V) | 1.4107 | 1.3621 | 1.4819 |
| trip at code 23 (V) | 1.4402 | 1.3902 | 1.5129 |
| trip at code 120, held (V) | 1.8460 | 1.7800 | 1.9469 |
| trip at code 127 (V) | 1.8755 | 1.8086 | 1.9779 |
| fine step, codes 16 to 23 (mV) | 4.225 | 4.014 | 4.436 |
| fine step, codes 120 to 127 (mV) | 4.225 | 4.089 | 4.436 |
| fine step (% of the typical amplitude) | 0.2726 | 0.2777 | 0.2725 |
| trip at code 120 after an 8% step down and the 160 ns wait (V) | 1.8451 | 1.7791 | 1.9460 |
| step error (%) | 0.0485 | 0.0506 | 0.0465 |
| resolution of the step error (%) | 0.028 | 0.029 | 0.027 |
| offset from the table (mV) | +0.49 | +27.3 | +9.15 |
| decision time, worst (ns) | 1.34 | 1.95 | 0.90 |
| threshold settle after code 0 to 127 (ns) | 54.9 | 74.9 | 44.9 |
| worst terminal voltage at 1.95 V, 1.89 V and -40 C (V) | 1.946 | 1.945 | 1.937 |
| the followers' worst (gate to drain, V) | 1.436 | 1.394 | 1.491 |
| CPU of the amp bench (s) | 187.9 | 183.2 | 187.5 |

Both rows hold at every corner. The stepped trip lies about 1 mV under the held one at every corner, because 21 ns after the reset the filtered hold node is still a fraction of a mV short of its settled value in the held bisection. In the logic's own sequence the next strobe comes 40 ns after the reset, where the difference has gone.

The ss trips lie 1.5 to 1.7% above the table and the ff trips 0.1 to 0.5% above it, because the detector's transfer still falls slightly with temperature and the table follows vdd alone. The worst terminal voltage of the cell belongs to the StrongARM and latch nodes at the strobe's edges, which overshoot the supply by up to 57 mV. The followers stay under 1.5 V.

The followers' figures come from the stress deck rerun by itself at commit 7b072b4 (2026-12-22 19:55), which gave the same worst terminal voltages.
