# KVCO and the loop over the lock window

## What we saw

The model bench's lock-window sweep takes KVCO 50 mV either side of five lock points from vmid - 0.35 V to vmid + 0.35 V at the lock band, with the vctrl load measured at each. With the three-slice varactor the sweep gave at tt (model bench, commit f039ac4, 2026-12-22 23:28, schematic):

| vctrl (V) | 0.550 | 0.725 | 0.900 | 1.075 | 1.250 |
|---|---|---|---|---|---|
| KVCO (MHz/V) | 53.7 | 61.1 | 54.1 | 40.7 | 30.5 |
| bandwidth (MHz) | 2.132 | 2.439 | 2.120 | 1.511 | 1.116 |
| peaking (dB) | 0.98 | 0.89 | 0.92 | 1.08 | 1.32 |

The least bandwidth, 1.116 MHz, misses the specification's 1.4 MHz. At ss the vco bench gave 25.4 MHz/V at vmid + 0.35 V (run V6S), which is worse.

## Cause

- The top slice's tap is held at 0.70 vdd by its gate-to-substrate stress at 1.89 V and -40 C, so no slice tunes near the top of the window.
- Every slice's slope moves with the corner. Against vmid, the ss curve (105 C, the smallest swing) sits 0.1 to 0.15 V lower than tt and the ff curve (-40 C) higher, so a flat window at every corner needs a flat range about 0.3 V wider than the window.
- The vctrl load grows with every varactor added. vctrl sees the whole gate-to-well capacitance through the 20 kohm feeds, however little of the tank's swing the slice's coupling capacitor passes. A slice on a small coupling capacitor therefore loads the loop far more than it tunes, and the load's branch through the feeds lags the tuning.

## Attempts

The trial curves are slopes over 0.1 V steps from vmid - 0.45 V to vmid + 0.45 V, from 7.5 ns starts of the vco bench's own deck at the preset codes (tt band 10, cur 6, tail 3; ss band 5, cur 7, tail 3; ff band 16, cur 1, tail 3), schematic, 2026-12-22 and 23. Attempts 0 to 5 ran without the hsa start-up file that signoff gives ngspice, and attempts 6 and 7 with it. Attempt 0's trial figures land within 0.4 MHz/V of the vco bench's own KVCO figures (run V7T), and attempt 7's within 2.1 MHz/V (run K3T). Slices are given as coupling capacitor, vm and tap. Stress is the varactor's worst terminal pair with the ss process at 1.89 V and -40 C, cur 4.

| attempt | slices changed | KVCO range tt (MHz/V) | ss | ff | varactor stress (V) | outcome |
|---|---|---|---|---|---|---|
| 0, as drawn | 10 um, 48, 0.376 vdd; 10 um, 13, 0.591 vdd; 10 um, 50, 0.70 vdd | 30.5 to 61.0 | 22.2 to 65.8 | 35.4 to 58.3 | 1.931 (run V6S) | top droops |
| 1 | fourth slice 7 um, 40, 0.84 vdd | 48.3 to 66.6 | 38.7 to 73.5 | 42.4 to 60.7 | | ss band check failed (see the note on the band check) |
| 2 | as 1, slice 2 vm 40, slice 3 vm 50 | 48.2 to 61.5 | 38.9 to 67.1 | 43.3 to 57.5 | 2.016 (slice 3) | over the stress limit |
| 3 | slice 3 on 5 um, vm 60; slice 2 9 um, vm 40 | 38.2 to 57.2 | 29.1 to 61.7 | 39.6 to 53.4 | 1.960 (slice 2), 1.853 (slice 3) | top too weak |
| 4 | slice 3 8 um, vm 105, 0.84 vdd | 45.8 to 61.9 | 43.2 to 71.1 | 41.6 to 55.8 | 1.923 (slice 2) | |
| 5 | as 4, slice 0 vm 64, slice 3 vm 95 | 49.6 to 61.3 | 43.0 to 70.4 | 45.5 to 56.1 | 1.925 (slice 3) | run in the benches, see below |
| 6 | slice 0 vm 48, slice 2 9 um, vm 40, slice 3 8 um, vm 60 at 0.80 vdd | 47.8 to 70.9 | 39.5 to 78.3 | 43.4 to 64.0 | | hump at vmid, ss above 74 |
| 7 | as 6, slice 2 7 um, vm 24 | 43.2 to 61.8 | 34.1 to 67.5 | 43.3 to 54.7 | | run in the benches, see below |

Attempt 5 flattened KVCO and met every vco row at tt (vco bench run K1T, commit 04e6b8c, 2026-12-22 23:49, KVCO 52.80 / 57.74 / 58.35 MHz/V at vmid - 0.35 V / vmid / vmid + 0.35 V). The model bench at tt (run M1T, commit aecb176, which merges the window sweep onto the varactor of 04e6b8c, 2026-12-22 23:56) then gave:

| vctrl (V) | 0.550 | 0.725 | 0.900 | 1.075 | 1.250 |
|---|---|---|---|---|---|
| KVCO (MHz/V) | 54.1 | 58.4 | 55.6 | 61.1 | 55.9 |
| c_var_fast (pF) | 0.596 | 0.568 | 0.530 | 0.482 | 0.444 |
| bandwidth (MHz) | 2.038 | 2.193 | 2.131 | 2.362 | 2.227 |
| peaking (dB) | 1.56 | 1.55 | 1.40 | 1.26 | 1.05 |

Both bandwidth rows were met, but peaking_window rose to 1.562 dB and the peaking at the lock point from 1.04 to 1.31 dB. The vctrl load at vmid - 0.35 V was 0.596 pF fast and 0.810 pF through 15.7 kohm, against 0.409 pF and 0.263 pF before. At ss (run K2S, commit 5a6beef, 2026-12-23 00:09) the larger varactor cut the fallback amplitude from 1.4349 to 1.4115 V and the tail gain to 0.05%, so calibration ended in fallback and vco_preset was missed. We shrank the varactor again.

To choose the size we ran the loop model (pll.closed_loop) on run M1T's tt corner with each trial's measured vctrl load at vmid - 0.35 V and at vmid (AC runs of the bias block and the VCO alone, as the model bench does). The worst of the two is:

| vctrl load | peaking at KVCO 45 MHz/V | 55 MHz/V | 65 MHz/V |
|---|---|---|---|
| three slices (attempt 0) | 1.09 dB | 0.96 dB | 0.88 dB |
| attempt 5 | 1.49 dB | 1.57 dB | 1.82 dB |
| attempt 6 | 1.26 dB | 1.19 dB | 1.25 dB |
| attempt 7 | 1.20 dB | 1.10 dB | 1.09 dB |

A lower feed resistance does not help much: with attempt 6's load, 5 kohm in place of 20 kohm takes the peaking at 55 MHz/V from 1.19 to 1.12 dB, and would load the tank with four times the loss. A higher one is much worse, since the tuning then lags vctrl (2.0 dB at 160 kohm).

Attempt 7 was run in the benches. In run K3S (commit 53870ac, 2026-12-23 00:36) its top slice, on a tap at 0.80 vdd, reached 1.962 V from gate to substrate in the drift case, so we lowered that tap to 0.77 vdd.

## Kept version

The kept varactor is attempt 7 with its top tap at 0.77 vdd (commit 0945648). The vco bench meets every vco row at all three corners with it (runs K4S, K4F and K4T, 2026-12-23, schematic), and gives KVCO at vmid - 0.35 V / vmid / vmid + 0.35 V of 46.28 / 61.85 / 43.88 MHz/V at tt, 56.54 / 64.88 / 35.26 at ss and 43.20 / 51.96 / 51.40 at ff. The model bench's lock-window sweep with it (runs M2T, M2S and M2F, commit abb47cb, 2026-12-23 01:08 to 01:23, schematic) gives:

| corner | vctrl (V) | KVCO (MHz/V) | c_var_fast (pF) | bandwidth (MHz) | peaking (dB) |
|---|---|---|---|---|---|
| tt | 0.550 | 46.6 | 0.483 | 1.844 | 1.19 |
| tt | 0.725 | 53.9 | 0.456 | 2.139 | 1.08 |
| tt | 0.900 | 61.5 | 0.421 | 2.448 | 0.98 |
| tt | 1.075 | 53.8 | 0.376 | 2.131 | 0.97 |
| tt | 1.250 | 41.1 | 0.334 | 1.550 | 1.10 |
| ss | 0.505 | 57.2 | 0.454 | 2.129 | 0.85 |
| ss | 0.680 | 66.4 | 0.422 | 2.478 | 0.79 |
| ss | 0.855 | 61.4 | 0.379 | 2.304 | 0.74 |
| ss | 1.030 | 46.6 | 0.330 | 1.662 | 0.83 |
| ss | 1.205 | 31.1 | 0.311 | 1.063 | 1.11 |
| ff | 0.595 | 42.3 | 0.511 | 1.737 | 1.64 |
| ff | 0.770 | 45.6 | 0.475 | 1.874 | 1.52 |
| ff | 0.945 | 50.7 | 0.450 | 2.085 | 1.41 |
| ff | 1.120 | 56.2 | 0.413 | 2.314 | 1.28 |
| ff | 1.295 | 48.6 | 0.368 | 1.972 | 1.29 |

| row | tt | ss | ff |
|---|---|---|---|
| bandwidth_window_low (MHz, at least 1.4) | 1.550 | 1.063, missed | 1.737 |
| bandwidth_window_high (MHz, at most 2.8) | 2.448 | 2.478 | 2.314 |
| peaking_window (dB, at most 1.5) | 1.186 | 1.106 | 1.635, missed |
| bandwidth at the lock point (MHz) | 2.044 | 2.396 | 2.296 |
| peaking at the lock point (dB) | 0.980 | 0.793 | 1.269 |

The tt corner now meets all three window rows. Two rows stay missed after the three versions run in the benches (attempts 5, 7 and the kept one):

- At ss the slope still falls to 31.1 MHz/V at vmid + 0.35 V, because the ss curve sits 0.1 to 0.15 V lower against vmid and the top slice cannot rise further under the stress limit (1.927 V after the drift).
- At ff the peaking at the bottom of the window is 1.64 dB. There KVCO is lowest (42.3 MHz/V) and the vctrl load highest (0.511 pF fast). The loop at ff leaves little room: on run M2F's ff corner, attempt 0's vctrl load at vmid - 0.35 V (0.443 pF fast, 0.385 pF through 24.3 kohm) already gives 1.48 dB at 42.3 MHz/V in the loop model.

A larger varactor closes the ss gap but raises the ff peaking, and a smaller one does the reverse, so the varactor alone cannot meet both. What remains is on the loop's side at ff (more phase margin at the low-KVCO end, for example a larger C1 or a lower R at that corner's process) or a varactor whose gates do not load vctrl through their feeds.
