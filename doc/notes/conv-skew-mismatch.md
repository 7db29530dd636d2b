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

## Where this leaves the row

We went back to the first-cut sizes, with the new power-down switches, because the x4 converter cost 2 mA for no clear gain and loaded the divider. The row stays pending. Closing it needs a converter that switches on the differential crossing (a differential input pair ahead of the inverters) or a skew trim, and both change the block more than a resize.
