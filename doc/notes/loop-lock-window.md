# Lock window bandwidth falls with KVCO's droop

## What we saw

The model bench now measures KVCO at five points of vmid ± 0.35 V at the lock band and runs the closed loop at each (see the model document). The first run at tt (`signoff sim` of the model bench, 2026-12-22, 23:23 UTC start, tree of commit f039ac4, schematic, band 10, cur 6, tail code 3) gave:

| vctrl (V) | 0.550 | 0.725 | 0.900 | 1.075 | 1.250 |
|---|---|---|---|---|---|
| KVCO (MHz/V) | 53.70 | 61.09 | 54.11 | 40.72 | 30.53 |
| fast varactor load (pF) | 0.409 | 0.381 | 0.342 | 0.292 | 0.266 |
| bandwidth (MHz) | 2.132 | 2.439 | 2.120 | 1.511 | 1.116 |
| peaking (dB) | 0.98 | 0.89 | 0.92 | 1.08 | 1.32 |

At ss (`signoff sim` of the model bench, 2026-12-23, 00:17 UTC start, commit d4e3221, schematic, band 5, cur 7, tail code 3) the droop is deeper:

| vctrl (V) | 0.505 | 0.680 | 0.855 | 1.030 | 1.205 |
|---|---|---|---|---|---|
| KVCO (MHz/V) | 64.37 | 60.32 | 45.40 | 33.08 | 21.52 |
| fast varactor load (pF) | 0.374 | 0.340 | 0.292 | 0.258 | 0.251 |
| bandwidth (MHz) | 2.415 | 2.240 | 1.587 | 1.110 | 0.732 |
| peaking (dB) | 0.70 | 0.71 | 0.83 | 1.03 | 1.43 |

At ff (00:23 UTC start, same commit, band 16, cur 1, tail code 3) KVCO runs 44.93, 54.11, 58.35, 48.74 and 36.95 MHz/V over 0.595 to 1.295 V, which gives 1.438 to 2.409 MHz and at most 1.44 dB, so every window row is met there.

bandwidth_window_low reads 1.116 MHz at tt and 0.732 MHz at ss against the specification's 1.4 MHz, and misses at both. bandwidth_window_high (2.439 and 2.415 MHz, at most 2.8) and peaking_window (1.32 and 1.43 dB, at most 1.5) are met. At the lock points themselves (1.090 V at tt, 0.635 V at ss) the bench gives 1.578 and 2.363 MHz.

## Cause

The varactor's gain falls from 61 MHz/V at 0.725 V to 31 MHz/V at 1.25 V (see the vco-kvco-droop note), and the bandwidth follows KVCO almost in proportion. The fast part of the varactor load also falls by a third over the window, which moves the third pole but not the bandwidth.

## Loop-side mends

We looked for a loop-side mend before leaving this to the varactor. The greatest bandwidth over the window is 2.19 times the least at tt and 3.30 times at ss, while the two rows allow 2.8 / 1.4 = 2.0, so no single pump current or filter resistor can meet both rows: at tt any scaling that lifts 1.116 MHz to 1.4 MHz takes 2.439 MHz to about 3.06 MHz. A pump current set by band does not help either, because the droop lies within one band, and a finer final band would need a finer bank in the VCO. We made no change in the loop, and the row stays with the varactor's flattening.

## The four-slice varactor and a larger C1

The four-slice varactor (vco-kvco-window note) lifted KVCO at the top of the window, and the model bench then gave (runs M2T, M2S and M2F, 2026-12-23, schematic) a least bandwidth of 1.550 / 1.063 / 1.737 MHz and a greatest peaking of 1.186 / 1.106 / 1.635 dB (tt / ss / ff). ss still misses the least bandwidth, and ff now misses peaking_window at vmid - 0.35 V, where KVCO is 42.3 MHz/V and the varactor's larger load sits on vctrl.

Peaking at a low KVCO comes from the zero lying too close to the crossover. We raised C1 from 20 to 25 pF (twenty 1.25 pF plates), which moves the zero down by a fifth and leaves the crossover where it was. The sampled model on run M2F's ff corner gave 1.52 dB at C1 times 1, 1.23 dB at 1.25 times and 1.03 dB at 1.5 times at that point (without the point's own branch load), with the bandwidth 1% lower.

| run (model bench, commit 61c5312, 2026-12-23, schematic) | tt | ss | ff |
|---|---|---|---|
| KVCO over the five points (MHz/V) | 46.6 / 54.1 / 61.4 / 53.8 / 41.1 | 57.2 / 66.3 / 61.4 / 46.5 / 31.2 | 42.9 / 46.5 / 51.7 / 57.1 / 49.2 |
| least / greatest bandwidth (MHz) | 1.533 / 2.439 | **1.049** / 2.471 | 1.774 / 2.375 |
| greatest peaking (dB) | 0.961 | 0.911 | 1.305 |
| bandwidth / peaking at the lock point | 2.004 MHz / 0.80 dB | 2.412 MHz / 0.65 dB | 1.899 MHz / 1.23 dB |

These are runs M3T, M3S and M3F. peaking_window is met at every corner, and bandwidth_window_low is missed at ss alone, where the greatest bandwidth is 2.36 times the least, so no scaling of the pump current or the filter can meet both bandwidth rows there. The cost of the larger C1 is a slower vmid hold: vmid_settle at ss rose from 1750 to 2172 ns against 2560 ns (bias bench, run B3S, same commit), and at ss and -40 C from 1223 to 1515 ns. The third pole moved in with the larger varactor load, to 3.64 / 2.28 / 2.97 fc.

## Status

bandwidth_window_low stays open at ss. The three attempts on it are the three-slice varactor with the loop as it was, the four-slice varactor, and the four-slice varactor with the larger C1; the varactor's own attempts are in the vco-kvco-window note.
