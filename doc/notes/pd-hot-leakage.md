# Power-down current at the fast process and 105 C

## What we saw

Run C6 (schematic) gave pd_current_hot 108.4 uA at ff and 105 C against the row's 50 uA. The pd deck now carries a metered copy of the top with one supply per block. On the tree of commit 6d1c8d4 (2026-12-22, about 23:30 UTC, `signoff sim` of the pd bench at ff and 105 C) it split the 108.36 uA as follows.

| block | uA |
|---|---|
| comparator | 40.93 |
| VCO | 38.02 |
| converters | 13.33 |
| PFD | 8.08 |
| gated buffers | 4.19 |
| pump | 1.68 |
| bias | 1.26 |
| feedback divider and loads | 0.70 |
| quadrature divider | 0.18 |

## Attempt 1: clamp the tank to vss

Two nfets (w=1 um) tie the tank nodes to vss while pd is high, which turns off the nfet pair and the comparator's detector and replica followers. The same deck then read 93.6 uA, with 21.8 uA still in the comparator and 42.4 uA in the VCO.

A scratch run of the same deck to 1 us (5.5 minutes of CPU) read the comparator at 1.0 uA. The deck started the tank at mid-rail and averaged from 20 to 60 ns, while the comparator's common-mode node (two 200 kOhm resistors on the tank and 1 pF) falls with a time constant of 100 ns. The deck now starts the tank at vss, where pd holds it, and its window from 20 to 60 ns agrees with the 1 us run within 0.4% (66.71 against 66.99 uA, same tree).

## Attempt 2: hvt header for the bank bias

With the comparator settled the VCO still drew 35.3 uA, and 23.5 uA of it crossed the header that feeds the banks and the varactor ladder (480 um pfet_01v8 at l=0.15). At ff and 105 C that device leaks 38 nA/um with 1.7 V across it. A pfet_01v8_hvt of the same length leaks 16 pA/um there and carries 13% less current at full gate drive, so the header is now 560 um of hvt. Its on-current is within 2.1% of the old header's at ss, at both 105 C and -40 C. The VCO's share fell to 15.5 uA.

## What is left in the VCO

The remaining 15.5 uA is the lvt tail mirror (6,400 um with the trim segments, about 2.5 nA/um at zero gate drive with 1.7 V across it). The clamp does not cut this path. With the tank at vss the pfet pair conducts as two diodes from ps (0.21 V) into the clamps, which carry 5.5 uA each. Before the clamp the same leakage went through both pairs with the tank at 0.48 V. Cutting it would need a switch in series with the tail or a gate above vdd, and the tail source has no headroom to give. The clamps hold the tank within 5 mV of vss against it.

## Bias

The two pfet switches of the vdd/4 and vmid dividers (10 um, l=0.15) leaked 1.1 uA at ff and 105 C. They are now hvt (12 um), with the same drop, and the bias block's share fell from 1.26 to 0.16 uA. The output currents at tt did not move in the fifth digit.

## Result

`signoff sim` of the pd bench on commit 6844b70 (2026-12-23, 00:16 to 00:19 UTC, schematic), in uA.

| block | tt | ss | ff | ff, 105 C |
|---|---|---|---|---|
| whole PLL (supply_ua) | 0.084 | 0.916 | 0.015 | 44.93 |
| VCO | 0.025 | 0.477 | 0.002 | 15.51 |
| converters | 0.021 | 0.137 | 0.005 | 13.33 |
| PFD | 0.020 | 0.142 | 0.004 | 8.08 |
| gated buffers | 0.008 | 0.058 | 0.002 | 4.19 |
| pump | 0.003 | 0.046 | 0.001 | 1.69 |
| comparator | 0.003 | 0.024 | 0.001 | 1.02 |
| feedback divider and loads | 0.002 | 0.019 | 0.000 | 0.70 |
| quadrature divider | 0.001 | 0.007 | 0.000 | 0.25 |
| bias | 0.000 | 0.006 | 0.000 | 0.16 |

The row holds at ff and 105 C with 10% to spare, and the converters, PFD and buffers hold 25.6 uA of it. The pump's 1.7 uA is the dummy buffer's lvt output pair (48 and 24 um at l=0.5), whose gates rest near the rails with pd high. The pump has no pd input, so it stays.
