# Converter sizing for I to Q skew under mismatch

The specification's skew row asks for 3 ps at 3 sigma at the slow corner. Run S1 gave 7.27 ps at the CMOS outputs, almost all of it from the four converters (note "Quadrature skew under mismatch: the converters dominate"). This note records the attempts to close it.

## Spread of one converter

To compare sizes quickly we used a scratch deck at ss (1.71 V, 105 °C, res and cap high) with sixteen copies of the converter, each driven through its own 500 ohm from one pair of 1.6 GHz sine sources (0.3 V per side at 1.5 V) and loaded by a tspc_load and 20 fF. Every instance draws its own mismatch, so the spread of the rising-edge delay over the copies is the delay sigma of one converter. The I to Q skew then has a sigma of about 1.4 times that, plus the divider's own 0.45 ps. Each line below is two or three such runs (seeds 1 to 3, 2026-12-22, schematic).

| variant | first stage (n / p, um) | coupling cap | second and output stages | delay sigma (ps) |
|---|---|---|---|---|
| first cut | 2.2 / 5.5 | 50 fF | as drawn | 1.97, 1.62 |
| first stage x2 | 4.4 / 11 | 98 fF | as drawn | 1.31, 1.11 |
| first stage x2, L = 0.3 um | 4.4 / 11 | 98 fF | as drawn | 1.69, 1.47 |
| second stage nfet 4/0.5 um | 2.2 / 5.5 | 50 fF | second stage x2 | 2.00, 1.47 |
| first stage x2 | 4.4 / 11 | 98 fF | x2 | 1.27, 0.86 |
| first stage x3 | 6.6 / 16.5 | 145 fF | x2 | 0.95, 0.65 |
| first stage x4 | 8.8 / 22 | 200 fF | x2 | 0.80, 0.57 |
| first stage x4 | 8.8 / 22 | 200 fF | x4, keepers x2 | 0.82, 0.54 |
| first stage x6 | 13.2 / 33 | 290 fF | x3, keepers x2 | 0.61, 0.45, 0.59 |
| first stage x8 | 17.6 / 44 | 390 fF | x4, keepers x2 | 0.53, 0.37, 0.51 |

The first stage sets the spread. Widening it at the same length helps, because its current and so its edge rate rise while the load from the next stage stays. A longer first stage is slower and worse. The later stages matter little once the first stage is wide.

## Attempt 1: first stage x6

With the x6 variant in the quad bench at ss (scratch run of 2026-12-22, schematic, every next stage as load), the coupling capacitors loaded the divider's outputs so much that the CML swing fell from 0.48 to 0.33 V differential peak. The divider then failed at 4.2 GHz (fin_high_ghz 3.2), and the nominal skew read -2.77 ps from 3 ns and -1.67 ps from 4 ns, because the 21 kOhm bias loop had not settled with 290 fF on each gate.

## Attempt 2: first stage x4

We took the x4 first stage (8.8/22 um, 160 fF coupling), the second and output stages at three times the first cut, keepers at twice, and cut the bias resistor to 10 kOhm so that the bias settles within the bench's 4.5 ns. The output pfet was twice the nfet rather than 2.5 times, which brought the duty at ss from 54.3% to 53.3%. The four converters drew 3.16 mA at ss and 4.24 mA at ff, against 1.18 and 1.56 mA for the first cut, and the CML swing fell to 0.36 V differential peak at ss.

The quad bench at ss with 30 mismatch samples (2026-12-22, schematic) gave a skew sigma of 2.25 ps, so the row read -6.91 ps at 3 sigma about the mean (-4.18 to +3.89 ps over the samples). The first cut had given 7.27 ps at 3 sigma in run S1. The CML skew sigma rose from 0.45 to 0.78 ps under the heavier load, and the skew at the gated outputs had a sigma of 4.79 ps.

## Why the scratch deck promised more

The scratch deck drove each copy from its own 500 ohm with 0.6 V differential. In the bench two converters share each divider output, and the swing there is 0.36 V. Repeating the x4 variant in the scratch deck at 0.36 V gave a delay sigma of 1.03 ps (0.86 ps at 0.6 V, seed 1), which predicts about 1.7 ps of skew sigma against the 2.25 ps seen. We have not separated the rest by simulation. Our explanation is the divider: mismatch of the latch loads and tails gives the I and Q outputs different swing and shape, and each converter side is self-biased at its own single-ended mean, so it switches at the mean crossing of one side rather than at the differential zero crossing. Converter area cannot remove that part.

## Attempt 3: a differential preamplifier

Attempt 2 left the question of which devices carry the spread, so we measured it. A scratch deck at ss drove converters from 500 ohm pulse sources shaped like the divider's outputs (0.48 V per side, 9 mV/ps differential at the crossing) and gave each copy a 10 mV offset on the gate of one device. The delay shift of each copy, times the kit's threshold sigma of that device, is its share of the delay sigma of one converter. For the first cut the shares summed to 2.09 ps (root sum square), led by the n-side first-stage pfet (1.34 ps), its nfet (0.98 ps), the second-stage nfet (0.77 ps) and the output pfet (0.68 ps). The p side of the converter contributed little, so each converter was in effect a single-ended chain of class-A inverters whose edges ran at 3 to 15 mV/ps.

We then tried three structures in the same deck (schematic, 2026-12-22, ss):

| variant | delay sigma from offsets (ps) | current per converter at ss (mA) |
|---|---|---|
| first cut | 2.09 | 0.30 |
| resistor-loaded pair, then a pair with a pfet mirror, then two inverters | 1.40 | 0.95 |
| resistor-loaded pair ahead of the first cut | 1.28 | 1.02 |
| resistor-loaded pair, one self-biased inverter, output inverter | 0.45 | 1.34 |

The mirror stage was too slow at its output (10 to 15 mV/ps), so its pfets and the inverter after it led the spread. Putting the pair ahead of the first cut helped little, because the first cut's own stages kept their slow internal edges. The last structure is the new converter, and in its final sizes the shares sum to 0.45 ps, led by the self-biased stage's nfet (0.35 ps) and the output pfet (0.27 ps). A pair of 16/0.2 um nfets with 1.2 kOhm loads compares inp with inn, so the edge comes from the differential crossing, and its drains swing about 0.8 V into 100 fF coupling capacitors. The self-biased inverter is then driven hard and switches quickly, and a single output inverter follows it. Each side of the converter still has its own inverter, and the unused side drives a dummy output stage so the preamplifier sees equal loads.

Two things did not show in the offset method, because the kit also varies resistors and capacitors. Sampling only the passives gave a delay sigma of 0.6 ps. The tail resistor sets the preamplifier's current and so its delay, so it is now 5.73 um wide (about 0.5 kOhm). The bias resistor and its transmission gates set how far the bias has settled at the bench's 4 ns. With 1 um gates their mismatch alone gave 0.5 ps, so the gates are 3 um wide, and a 7 kOhm bias resistor settles about twice as fast as 21 kOhm while still loading the inverter lightly (3.5 kOhm gave a wider spread). Sampling everything in the scratch deck gave 0.81 to 0.86 ps. That deck starts each copy from an unbalanced input, which the quad bench does not, so it reads high.

The quad bench at ss with 30 mismatch samples (`signoff sim build/scratch/converters.toml quad --corner ss`, 2026-12-22, schematic) gave:

| where | mean (ps) | sigma (ps) | range over the samples (ps) | mean less and plus 3 sigma (ps) |
|---|---|---|---|---|
| CML outputs (skew_cml_ps) | -0.03 | 0.47 | -1.29 to +0.80 | -1.44 and +1.38 |
| converter outputs (skew_ps, the row) | -0.10 | 0.75 | -1.74 to +1.22 | -2.36 and +2.16 |
| gated outputs (skew_pin_ps) | -0.37 | 5.17 | -6.22 to +14.78 | -15.89 and +15.15 |

The row is met at ss. The duty of the samples lay between 49.26 and 49.84%. A second draw of 30 samples (`--seed 2`, same day, run before the deck took `.option gmin=1e-11`, which left the first draw's figures unchanged to 0.001 ps) gave a skew sigma of 0.87 ps and -2.57 and +2.67 ps at 3 sigma about the mean (samples -1.37 to +2.48 ps, CML sigma 0.51 ps), so the margin to 3 ps is about 0.3 to 0.6 ps depending on the draw. The cost is current: the four converters draw 6.54 / 5.35 / 8.61 mA (tt / ss / ff), against 1.31 / 1.17 / 1.55 mA for the first cut, about 9.4 mW more at tt.

## Where this leaves the row

The quad_skew row is met with the attempt 3 converter, and its pending entry can go. The gated outputs are not held to a row, but under mismatch they spread the skew to a sigma of 5.2 ps, so the gated buffer's synchroniser and driver are the next place to look if the pins must meet the same figure.
