# Model bench CPU time

## What we saw

The sign-off runs the model bench at three corners, and a planted fault that reaches the model runs it again at all three. In run B1 (2026-12-23, schematic with the extracted divider) it took 316, 266 and 330 CPU seconds at tt, ss and ff. At tt the band tables took 82.8 s, the lock window 99.2 s, the amplitude tables 33.7 s and the two phase-noise estimates 26.3 and 28.4 s.

## Cause

- The ten band runs of the fits (seven tail-mode codes, three fallback codes) lasted 9 ns like every oscillator run, although only their frequency is used. The 9 ns are there for the amplitude, which is read as the peak over the second half.
- `vco_phase_noise` ran the same 20 ns transient as the isf bench before its .noise decks, and the transient was most of its CPU time.

## Fix

- The ten fit runs stop at 6 ns and read the frequency from 3 to 6 ns. The two check runs still last 9 ns for their amplitude, and read their frequency over the same 3 to 6 ns, so the fit error compares like with like. On B1's 9 ns waveforms, reading 3 to 6 ns instead of 4.5 to 9 ns moved a band frequency by at most 0.56 MHz at tt, 0.33 MHz at ss and 1.42 MHz at ff (band 31, 6% of a band step), and the fit errors at the check band by at most 0.009 percentage points. The lock band did not change.
- The model's phase-noise transient lasts 10 ns. In B1's 20 ns transients the tank swing over the last eight cycles before 10 ns was within 0.4% of that before 20 ns, at tt and ss in both modes. The isf bench keeps its 20 ns.

Nothing else changed. These were looked at and kept:

| part | tried on B1's waveforms or decks | kept because |
|---|---|---|
| lock window, 9 ns runs | frequency read from 3 to 6 ns | KVCO at vmid + 0.35 V fell 3.0% at tt, 3.3% at ss and 1.5% at ff, since the oscillator is still settling there. From 3.75 to 7.5 ns it fell up to 1.1%. |
| lock window, one run per point with a vctrl step | not run | the varactor branch (24.6 kOhm and 0.39 pF at tt) settles with a time constant near 10 ns, far longer than a step could wait |
| kvco, 13 ns runs with the divider | fb_clk edges of the runs | fb_clk rises every 10 ns, and the only edge after the 6 ns settle check comes at 10.4 to 11.5 ns |
| pump pulses, 20 ps largest step | the tt deck rerun with 50 ps | icp moved up to 1.9%, t_reset 3.5%, and the zero-error charge changed sign |
| amplitude tables, 9 ns runs | none | the amplitude at cur 0 still falls at 9 ns |

## Runs

All from `signoff sim` of the model bench, schematic with the extracted divider. MC0 is the unchanged bench on the same extraction as MC1 to MC3, run at the same time as MC2.

| CPU (s) | B1 tt | MC0 tt, before | MC1 tt, after | B1 ss | MC2 ss, after | B1 ff | MC3 ff, after |
|---|---|---|---|---|---|---|---|
| bands | 82.8 | 100.5 | 76.8 | 76.1 | 69.8 | 86.5 | 72.6 |
| kvco | 24.9 | 25.4 | 35.6 | 20.5 | 27.5 | 27.7 | 39.0 |
| amplitude | 33.7 | 35.2 | 30.6 | 23.5 | 27.7 | 33.7 | 33.1 |
| window | 99.2 | 94.2 | 86.7 | 81.2 | 83.8 | 99.5 | 92.9 |
| phase noise, tail and fallback | 54.7 | 39.4 | 26.6 | 43.3 | 26.3 | 59.2 | 28.5 |
| the rest | 20.8 | 23.3 | 21.9 | 21.2 | 23.6 | 23.9 | 24.8 |
| total | 316.1 | 318.0 | 278.2 | 265.8 | 258.7 | 330.5 | 290.9 |

The kvco part is the same two 13 ns runs in every version, yet took 24.9 to 35.6 s at tt, so the machine's load moves every part by up to a third (see the loop-ci-cpu note). The change takes 10 of the 26 oscillator runs down to two thirds of their length and halves both noise transients, which comes to about 40 s a corner at B1's speed (23 s of bands, the rest noise). At tt one lock window run (window_1_-1) stops under KLU on the varactor model's cosh and is run again with the default solver, in B1 and MC0 alike; at ss (MC2) none is.

| figure | B1 tt | MC0 tt | MC1 tt | B1 ss | MC2 ss | B1 ff | MC3 ff |
|---|---|---|---|---|---|---|---|
| bandwidth_mhz | 2.4586 | 2.4588 | 2.4591 | 2.1772 | 2.1646 | 2.1560 | 2.1562 |
| peaking_db | 0.7999 | 0.7999 | 0.7999 | 0.6096 | 0.6116 | 1.1147 | 1.1147 |
| bandwidth_low_mhz | 1.5556 | 1.5541 | 1.5541 | 1.0424 | 1.0424 | 1.7550 | 1.7549 |
| bandwidth_high_mhz | 2.4760 | 2.4766 | 2.4766 | 2.4496 | 2.4496 | 2.3445 | 2.3451 |
| peaking_window_db | 0.9544 | 0.9544 | 0.9544 | 0.9153 | 0.9153 | 1.3128 | 1.3128 |
| jitter_tail_ps | 0.8385 | 0.8386 | 0.8386 | 1.0876 | 1.0845 | 0.6519 | 0.6519 |
| jitter_fallback_ps | 0.8393 | 0.8393 | 0.8394 | 1.0881 | 1.0851 | 0.6532 | 0.6532 |
| relock_us | 2.940 | 2.940 | 2.940 | 3.260 | 3.270 | 2.820 | 2.820 |
| relock_band_shift | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| coldstart_us | 80.88 | 73.31 | 73.83 | 74.70 | 74.65 | 54.03 | 76.07 |
| band_fit_error_tail_pct | -0.003 | -0.003 | -0.004 | 0.009 | 0.009 | -0.068 | -0.064 |
| band_fit_error_fallback_pct | -0.016 | -0.017 | -0.015 | 0.045 | 0.043 | -0.086 | -0.077 |

At ss the lock point's KVCO moved from 58.11 to 57.81 MHz/V, and the bandwidth with it, because the kvco runs are centred from the check band's frequency, which is now read earlier. Every row stays on the side of its limit that B1 gave.

The cold start moved by 7 us between B1 and MC0 with the same bench. The extracted divider netlist of MC0 lists the same capacitors as B1's in another order, which moved the check band's amplitude from 1.7522 to 1.7529 V. B1's own Corner gives 80.88 us through the cocotb cases again, 73.26 us with its tail-mode amplitude table raised by 0.04%, and 80.92 us with its tail band table raised by 0.02%. So one calibration decision in the cold start turns on an amplitude difference of 0.04%, and coldstart_us can step by about 7 us between runs that agree everywhere else.

At ff the cold start moved from 54.03 to 76.07 us with the shorter band runs. B1's Corner with only its band tables taken from MC3 gives 76.07 us through the cocotb cases, and MC3's Corner with B1's band tables gives 54.03 us. Band tables read from B1's own ff waveforms at 7 and 8 ns gave 75.38 and 75.08 us, so every reading but B1's exact one, down to shifts of 0.4 MHz, lands near 75 us. The unchanged bench on MC3's extraction (run MC4, ff, 268.9 CPU seconds at a lighter load) gave 54.03 us, so at ff it is the band runs that move it. The cold start thus takes one of two paths about 21 us apart, chosen by band-table differences far below a band step, and both stay under the specification's 100 us. Why the path changes was not traced. Until it is, coldstart_us cannot be compared between runs closer than those two paths, and the shorter band runs are a commit of their own so that they can be left out.
