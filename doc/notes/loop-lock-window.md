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
