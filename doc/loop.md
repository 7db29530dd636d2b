# Closed loop

The `loop` bench (`python3 -m model.loop`) shows lock at each corner. A lock of the whole transistor PLL from a 500 ps start takes 50 CPU-minutes or more a corner with the stock ngspice (run LX2), so the bench runs three shorter runs in its place, in parallel and one thread each. The full lock stays available as `make lock-full CORNER=tt`.

| run | oscillator and dividers | start | length | figures |
|---|---|---|---|---|
| settling | behavioural stand-in fitted at this corner, with the transistor bias, PFD, pump and filter | reference 500 ps behind feedback | 3.6 us after the pump is enabled | phase_error_ps, static_error_ps, drift_ps, start_error_ps, settle_us |
| step_plus | transistors, the whole top | in lock, reference 100 ps early (feedback lags) | 25 compared reference edges | count_error, correction_ok, model_error_pct |
| step_minus | transistors, the whole top | in lock, reference 100 ps late | 25 compared reference edges | count_error, correction_ok, model_error_pct |

The settling run is judged on its last 20 reference cycles. phase_error_ps is their largest error, static_error_ps their mean, and drift_ps the magnitude of the change of that mean from the 20 cycles before them, so that the lock rows judge a loop that has stopped moving (the zero R C1 is 0.88 us at tt). The settling run's figures are followed by a printed line that names the run. Figures with a step_plus_ or step_minus_ prefix belong to that run, and count_error and correction_ok are the worse of the two transistor runs.

## Block measurements

Before the three runs the bench measures what the stand-in and the model need, through the corner's header and netlist.

| quantity | runs | method |
|---|---|---|
| band | tune_b* | oscillator with its real loads (bias, comparator, quadrature divider, converters) at vmid, three bands at a time, the band nearest 3.2 GHz |
| KVCO, preset vctrl | prerun_v* | whole top without reference at the guess ± 50 mV, a line through the two tank frequencies |
| first compared feedback edge | prerun_v* | the first fb_clk edge after 15 ns with another a period before it, interpolated to the preset vctrl |
| divider delay, fb_clk edge | prerun_v* | fb_clk traced back through the four TSPC stages to the falling edge of ck0_raw on which the divider acts, then to the ip/in crossing and the tank's rising crossing, with model/blocks.py's chain_delay; and the 10 to 90% rise of fb_clk |
| Icp up and down, PFD reset | blocks/pump_pulses | model/blocks.py: charge per period against a feedback lag of ±150 and ±450 ps, vctrl held |
| R, C1, C2 | blocks/filter_ac | AC run of the filter alone, fitted |
| oscillator's load on vctrl | blocks/vco_ac | AC run of the VCO alone, fitted as c_var_fast in parallel with c_var_branch through r_var_branch |
| pump's load on vctrl | blocks/pump_ac | AC run of the pump alone, read at the crossover and added to C2 |

The three AC runs are model/blocks.py's filter_values, which the model bench calls too, so both benches fit vctrl's load the same way.

The oscillator follows the voltage across its varactors, whose gates are fed through 20 kOhm from the bias ladder, so its tuning lags vctrl a little and its load is not a plain capacitor. The pump's load is kept apart because it tunes nothing (see the note on splitting vctrl's load).

## Behavioural stand-in

benches/montail_behavioural.spice has the top's ports and keeps the bias, PFD, pump and filter as transistors. The oscillator's phase is the integral of its frequency, and fb_clk rises each time the phase passes a multiple of 32 cycles. The gated outputs are held low, which is what the transistor gates give while out_en is low, so the stand-in serves only runs with out_en low.

| parameter | meaning | from |
|---|---|---|
| f_lock, v_lock | 3.2 GHz at the preset vctrl | pre-runs |
| kvco | tuning slope at the lock point | pre-runs |
| band_lock, band_step | band code and mean step | tuning runs |
| var_c, var_cmim, var_r | one varactor slice with a resistor-fed gate, the same load as the fit | vco_ac |
| div_delay | tank to fb_clk delay | pre-runs |
| fb_sharpness | sets the 10 to 90% edge of fb_clk | pre-runs |

The settling run's largest time step is 100 ps. At tt, a 120 ns run of the stand-in with 10 ps and a 300 ns run with 100 ps gave the same errors within 0.3 ps over their common cycles. An earlier 300 ns run with 20 ps differed by up to 15 ps. It was made on the cells of an earlier time and has not been repeated.

## Starting the runs

Every run repeats the pre-runs' start-up (a kick on the tank and on the quadrature divider), so its feedback edges are known before the reference starts. The PFD is held in reset while cp_en is low and released on the first reference falling edge after cp_en rises. The reference therefore has a lead-in edge a period before the first compared edge, 500 ps behind the feedback edge there, and the pump is enabled a quarter period before that edge's fall. The PFD comes out of reset midway to the first compared edge, with both flip-flops cleared, so each later reference edge is paired with the feedback edge nearest to it, even when the reference leads. vctrl and the filter's zero node start at the preset vctrl.

## Model comparison

Both step runs last 25 compared edges, and the model is compared with half their difference. model_error_pct is the largest gap between that half difference and `model.pll.phase_step_response` of a Corner fitted from the block measurements above, for the same step (model_step_ps, about 100 ps), as a share of the step. The Corner takes C2 as the filter's own plus the pump's load at the crossover, and the oscillator's load as its varactor branch. A drift that both runs share from the start (the oscillator's, or the loop's static error) cancels in the difference, and the bench also prints half the sum of the two runs over their first eleven edges, which is that common part.

For a while the minus run stopped at its eleventh edge and the model was compared with the plus run alone, which saved about 14 reference periods of the whole transistor deck a corner. With the codes of the recentred tail banks the start drift grew, and run C5 read 29.71 / 20.18 / 54.04% on that measure (see the loop-model-start-drift note). The half difference gives 2.79 / 1.86 / 0.73% on the same circuits (runs LC6T, LC6S and LC6F, `signoff sim` of the loop bench on commit 9603741, 2026-12-22).

## Solver and operating point

Every whole-top deck uses KLU, which ran the transistor deck 1.76 times faster than the default sparse solver with edges identical to 0.001 ps (12 ns at tt, schematic, 2026-12-22). It also sets `.option gmin=1e-11` and starts the TSPC divider's clock input low, because the divider's dynamic nodes otherwise leave the whole top without an operating point at ff (see the loop-ff-operating-point note).

## Results

Every figure here comes from runs L14T, L14S and L14F, which are `signoff sim` of the loop bench at tt, ss and ff on commit 4672392, one after another on 2026-12-22 from 23:35 UTC (schematic, estimated wire loads, stock ngspice 45). The bench ran at each corner with the preset codes of model/presets.py.

| figure | tt | ss | ff |
|---|---|---|---|
| band, cur code, tail code | 10, 6, 3 | 5, 7, 3 | 16, 1, 3 |
| oscillator alone at vmid at that band | 3.1908 GHz | 3.2126 GHz | 3.1908 GHz |
| band step | 26.41 MHz | 30.65 MHz | 22.67 MHz |
| preset vctrl, KVCO at the lock point | 1.0740 V, 40.33 MHz/V | 0.6172 V, 64.48 MHz/V | 1.0882 V, 49.92 MHz/V |
| divider delay, fb_clk 10 to 90% | 734.8 ps, 149.2 ps | 989.5 ps, 192.7 ps | 551.2 ps, 118.1 ps |
| Icp up / dn, PFD reset | 120.65 / 120.74 uA, 184.2 ps | 96.38 / 97.49 uA, 244.2 ps | 149.33 / 146.02 uA, 140.2 ps |
| R, C1 | 44.00 kOhm, 20.01 pF | 51.52 kOhm, 22.48 pF | 37.09 kOhm, 17.67 pF |
| C2 at the crossover (filter, pump and oscillator) | 0.538 pF | 0.632 pF | 0.701 pF |
| oscillator's load: fast, branch, branch R | 0.292 pF, 0.116 pF, 77.4 kOhm | 0.355 pF, 0.166 pF, 76.2 kOhm | 0.345 pF, 0.239 pF, 34.7 kOhm |
| settling run: start error | 500.32 ps | 500.31 ps | 500.43 ps |
| settling run: largest error over the last 20 cycles (lock rows) | 1.33 ps | 10.26 ps | 1.04 ps |
| settling run: static error (mean of the last 20 cycles) | -1.14 ps | -10.04 ps | +0.97 ps |
| settling run: drift of that mean from the 20 cycles before (lock_settled) | 0.26 ps | 0.29 ps | 0.11 ps |
| settling run: within 50 ps for good from | 0.77 us | 0.20 us | 0.68 us |
| step_plus: start error, after ten cycles | 98.98 ps, 70.26 ps | 99.23 ps, 51.68 ps | 98.93 ps, 75.64 ps |
| step_minus: start error, after ten cycles | -100.98 ps, -35.70 ps | -100.76 ps, -33.58 ps | -100.99 ps, -11.95 ps |
| vctrl move over ten cycles, plus and minus | +15.1 mV, -58.4 mV | +18.3 mV, -42.6 mV | +11.3 mV, -59.1 mV |
| count error, correction | 0, 1 | 0, 1 | 0, 1 |
| half the sum of the two runs, start and cycle 10 | -1.00 ps, +17.28 ps | -0.76 ps, +9.05 ps | -1.03 ps, +31.85 ps |
| model_error_pct (half difference against the model, 25 cycles) | 3.07% | 1.39% | 0.56% |

The divider delay is now traced through the TSPC stages to the falling edge of ck0_raw, on which the divider acts. The earlier trace took the last rising edge of ck0_raw and read one VCO period short (422.5 ps at tt in run C4, against 734.8 ps now and 733.8 ps in the model bench).

The settling run now lasts 3.6 us, and its last 20 cycles sit on the loop's static error: -1.1 ps at tt, -10.0 ps at ss and +1.0 ps at ff, with the mean moving by under 0.3 ps from the 20 cycles before. The 1.2 us run of run C6 read 36.29 ps at tt on the zero's slow tail (see the loop-settling-tail note). The ss static error matches the pfdcp bench's static phase error at ss (-11.5 ps in run P3), which comes from the PFD's path skew.

Those figures come from runs L14T, L14S and L14F with C1 of 20 pF. With C1 of 25 pF and the four-slice varactor, run C8 gave 0.35 / 9.37 / 1.14 ps over the last 20 cycles (tt / ss / ff), static errors of -0.18 / -9.02 / -1.09 ps, drifts of 0.45 / 0.53 / 0.37 ps and model errors of 5.10 / 1.28 / 3.15%.

The two transistor runs still drift together, by 9 to 32 ps over ten cycles, from the start at the preset vctrl. The half difference cancels that drift, so model_error_pct stays between 0.6 and 3.1%.

## CPU time

| run | tt | ss | ff |
|---|---|---|---|
| tuning and pre-runs (three 25 ns oscillator runs at once, two 27 ns whole-top pre-runs at once) | 186.7 | 181.8 | 202.1 |
| block runs (pump pulses, AC runs of the filter, pump and oscillator) | 9.8 | 9.5 | 12.7 |
| settling run (3.6 us, behavioural oscillator and dividers) | 287.4 | 287.2 | 319.3 |
| step_plus (whole top, 25 cycles) | 548.2 | 555.8 | 649.2 |
| step_minus (whole top, 25 cycles) | 542.4 | 544.0 | 624.1 |
| the bench | 1,577.8 | 1,581.7 | 1,812.2 |

CPU seconds of runs L14T, L14S and L14F, with other simulations on the machine. The three runs go in parallel, so the bench's wall time is about that of the tuning, the pre-runs and step_plus: 11, 12 and 13 minutes at tt, ss and ff. The longer settling run adds about 160 s a corner, but it still ends before the step runs. These figures move with the machine's speed by up to a factor of two (see the loop-ci-cpu note).

## Power

The `power` bench (`python3 -m model.loop --power`) tunes as above with the outputs enabled, starts the whole transistor PLL in lock with every output enabled into 100 fF, runs 60 ns after the pump is enabled, and averages the supply current over the last 40 ns (four reference periods). It prints total_mw, supply_ma, supply_drift_pct (the second half of that window against the first) and cpu_s. In run C4 it drew 29.145 mW at tt (16.19 mA), with a drift of -0.011% between the halves and 1.69 ps of phase error, in 497 CPU seconds (364 in C3). A 120 ns run averaged over its last 50 ns gave the same 29.14 mW (run LP of the morning).

## Full lock

`make lock-full CORNER=tt` runs the whole transistor loop from the 500 ps start for 1.2 us after the pump is enabled (`python3 -m model.loop --full`) and prints the settling run's figures for it. It is not part of CI. It makes no step runs, so `signoff sim` reports the count, correction and model rows as not measured and the target exits non-zero; the figures it prints are still those of the full run. Its 1.2 us is too short for the drift of the settled mean to mean much, so drift_ps from it does not stand for lock_settled.

Run LX2 is `make lock-full CORNER=tt` on a copy of commit 9bd3f1f (the same circuits and tt codes as now), 2026-12-22, beside run C4:

| figure | whole transistor loop (LX2) | settling run at tt (C4) |
|---|---|---|
| start error | 500.89 ps | 500.32 ps |
| largest error over the last 20 cycles | 44.40 ps | 39.25 ps |
| mean error over the last 20 cycles | 38.55 ps | 34.47 ps |
| within 50 ps for good from | 0.93 us | 0.83 us |
| overshoot | +70 ps at about 0.6 us | +57 ps at 0.64 us |
| vctrl at the end | 1.163 V | 1.124 V |
| CPU | 2,990 s (52 minutes of wall time, one thread) | 103 s |

The whole transistor loop overshoots about 13 ps more than the behavioural settling run and ends 5 ps further from lock, on the same slow tail of the loop's zero. Both meet the 50 ps of lock_typical. An earlier run of the same target on the morning of 2026-12-22 gave the same 44.40 ps in 5,744 CPU seconds.

## Plot

![Lock at tt](plots/lock_tt.png)

doc/plots/lock_tt.png shows the settling run of run T2 (`signoff sim` of the loop bench at tt, 2026-12-22, whose figures are C4's at tt to the last digit printed) beside its two transistor runs and the model's response to the plus step. `make plots` (model/plot_lock.py) draws the same from a loop bench folder.
