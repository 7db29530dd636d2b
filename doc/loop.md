# Closed loop

The `loop` bench (`python3 -m model.loop`) shows lock at each corner. A lock of the whole transistor PLL from a 500 ps start takes 50 CPU-minutes or more a corner with the stock ngspice (run LX2), so the bench runs three shorter runs in its place, in parallel and one thread each. The two transistor runs need only the pre-runs, so they start before the block runs and the settling run's own pre-run. The full lock stays available as `make lock-full CORNER=tt`.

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

Every run repeats the pre-runs' start-up, so its feedback edges are known before the reference starts. The tank starts at its operating point and is kicked by 8 mA across it for 40 ps after 50 ps, and the quadrature divider starts 20 mV off balance. An .ic of 0.4 V across the tank, used before, drove about 120 mA into the coil, and in the short steps of that start a KLU Newton iterate could overflow the varactor model's cosh (see the note on KLU and the varactor model's inner nodes). The PFD is held in reset while cp_en is low and released on the first reference falling edge after cp_en rises. The reference therefore has a lead-in edge a period before the first compared edge, 500 ps behind the feedback edge there, and the pump is enabled a quarter period before that edge's fall. The PFD comes out of reset midway to the first compared edge, with both flip-flops cleared, so each later reference edge is paired with the feedback edge nearest to it, even when the reference leads. vctrl and the filter's zero node start at the preset vctrl.

## Model comparison

Both step runs last 25 compared edges, as the model_agreement row asks (at least 25 reference cycles), and the model is compared with half their difference. Over shorter runs the figure reads lower at tt, where the largest gap sits at the 20th edge (see the note on the step runs' length). model_error_pct is the largest gap between that half difference and `model.pll.phase_step_response` of a Corner fitted from the block measurements above, for the same step (model_step_ps, about 100 ps), as a share of the step. The Corner takes C2 as the filter's own plus the pump's load at the crossover, and the oscillator's load as its varactor branch. A drift that both runs share from the start (the oscillator's, or the loop's static error) cancels in the difference, and the bench also prints half the sum of the two runs over their first eleven edges, which is that common part.

For a while the minus run stopped at its eleventh edge and the model was compared with the plus run alone, which saved about 14 reference periods of the whole transistor deck a corner. With the codes of the recentred tail banks the start drift grew, and run C5 read 29.71 / 20.18 / 54.04% on that measure (see the loop-model-start-drift note). The half difference gives 2.79 / 1.86 / 0.73% on the same circuits (runs LC6T, LC6S and LC6F, `signoff sim` of the loop bench on commit 9603741, 2026-12-22).

## Solver and operating point

Every whole-top deck uses KLU, which ran the transistor deck 1.76 times faster than the default sparse solver with edges identical to 0.001 ps (12 ns at tt, schematic, 2026-12-22). The ff step_plus deck of run LP1, with the pulse start in place of the .ic, ran in 624 CPU seconds under KLU and 840 under the default solver, with feedback edges equal to 0.004 ps. A deck that still meets the cosh overflow runs once more without KLU, and the bench prints the count as reruns_without_klu. The decks also set `.option gmin=1e-11` and starts the TSPC divider's clock input low, because the divider's dynamic nodes otherwise leave the whole top without an operating point at ff (see the loop-ff-operating-point note).

## Results

Every figure here comes from runs LP2, LP3 and LP4, which are `signoff sim` of the loop bench at tt, ss and ff on commit 63f8c88, one after another on 2026-12-23 from 17:33 UTC (schematic with the extracted divider, stock ngspice 45). The bench ran at each corner with the preset codes of model/presets.py, and every run started the tank from the current pulse.

| figure | tt | ss | ff |
|---|---|---|---|
| band, cur code, tail code | 9, 6, 3 | 5, 7, 3 | 15, 1, 3 |
| oscillator alone at vmid at that band | 3.2007 GHz | 3.1979 GHz | 3.1980 GHz |
| band step | 26.12 MHz | 30.39 MHz | 22.77 MHz |
| preset vctrl, KVCO at the lock point | 0.8723 V, 63.89 MHz/V | 0.8736 V, 57.44 MHz/V | 0.9714 V, 54.18 MHz/V |
| divider delay, fb_clk 10 to 90% | 750.9 ps, 149.2 ps | 1008.7 ps, 192.7 ps | 564.8 ps, 118.2 ps |
| Icp up / dn, PFD reset | 121.00 / 121.52 uA, 184.2 ps | 96.83 / 98.01 uA, 244.2 ps | 150.11 / 146.47 uA, 140.2 ps |
| R, C1 | 44.00 kOhm, 25.01 pF | 51.52 kOhm, 28.10 pF | 37.09 kOhm, 22.09 pF |
| C2 at the crossover (filter, pump and oscillator) | 0.947 pF | 0.740 pF | 1.102 pF |
| oscillator's load: fast, branch, branch R | 0.427 pF, 0.392 pF, 24.4 kOhm | 0.373 pF, 0.224 pF, 45.3 kOhm | 0.444 pF, 0.525 pF, 16.1 kOhm |
| settling run: start error | 500.33 ps | 500.31 ps | 500.43 ps |
| settling run: largest error over the last 20 cycles (lock rows) | 3.80 ps | 7.06 ps | 0.62 ps |
| settling run: static error (mean of the last 20 cycles) | -3.66 ps | -6.68 ps | +0.49 ps |
| settling run: drift of that mean from the 20 cycles before (lock_settled) | 0.35 ps | 0.72 ps | 0.28 ps |
| settling run: within 50 ps for good from | 0.36 us | 0.21 us | 0.54 us |
| step_plus: start error, after ten cycles | 99.71 ps, 58.49 ps | 98.93 ps, 46.72 ps | 99.89 ps, 66.01 ps |
| step_minus: start error, after ten cycles | -100.26 ps, -26.96 ps | -101.07 ps, -44.60 ps | -100.03 ps, -32.37 ps |
| vctrl move over ten cycles, plus and minus | +18.7 mV, -48.5 mV | +14.3 mV, -51.0 mV | +23.2 mV, -50.5 mV |
| count error, correction (lock_count, lock_correction) | 0, 1 | 0, 1 | 0, 1 |
| half the sum of the two runs, start and cycle 10 | -0.27 ps, +15.76 ps | -1.07 ps, +1.06 ps | -0.07 ps, +16.82 ps |
| model_error_pct (model_agreement, 25 edges) | 0.81% | 4.84% | 2.23% |
| reruns_without_klu | 0 | 0 | 0 |

The settling run's last 20 cycles sit on the loop's static error, -3.7 ps at tt, -6.7 ps at ss and +0.5 ps at ff, with the mean moving by under 0.8 ps from the 20 cycles before. The two transistor runs still drift together, by 1 to 17 ps over ten cycles, from the start at the preset vctrl. The half difference cancels that drift. Run C13, with the tank's .ic start, read 0.75 / 4.34 / 2.01% for model_agreement and 0.24 / 0.60 / 0.25 ps for lock_settled.

The divider delay is traced through the TSPC stages to the falling edge of ck0_raw, on which the divider acts (see the loop-divider-delay-edge note). The settling run lasts 3.6 us because a 1.2 us run stops on the zero's slow tail (see the loop-settling-tail note).

## CPU time

| run | tt | ss | ff |
|---|---|---|---|
| tuning and pre-runs (three 25 ns oscillator runs at once, two 27 ns whole-top pre-runs at once) | 206.7 | 213.3 | 273.4 |
| block runs (pump pulses, AC runs of the filter, pump and oscillator) | 10.4 | 16.7 | 15.5 |
| settling run (3.6 us, behavioural oscillator and dividers) | 357.7 | 395.7 | 352.0 |
| step_plus (whole top, 25 compared edges) | 722.2 | 730.6 | 679.3 |
| step_minus (whole top, 25 compared edges) | 734.5 | 789.3 | 715.3 |
| the bench | 2,034.9 | 2,150.3 | 2,040.7 |
| wall time | 13.9 min | 15.0 min | 14.2 min |

CPU seconds of runs LP2, LP3 and LP4, with a few other simulations on the machine. The step runs now start as soon as the pre-runs end, beside the block runs, the settling run's pre-run and the settling run, so the bench's wall time is that of the tuning, the pre-runs and the longer step run. Before the change, run LP1 (ff, commit 35a2233) ran both step runs again without KLU and took 2,830 CPU seconds and 45.6 minutes, and run C13 took 1,919 / 1,845 / 2,765 CPU seconds. The bench's `minutes` is 95, twice LP1's 45.6 minutes, so that a bench in which the guard runs both step runs again without KLU, one after the other, still ends in time on a machine twice as slow.

The three corners together take 6,226 CPU seconds, over the 4,200 that the plan gives the loop bench. The step runs take 27 to 29 CPU seconds a reference cycle and hold 25 compared edges, which the model_agreement row asks for (see the note on the step runs' length). These figures move with the machine's speed by up to a factor of two (see the loop-ci-cpu note).

In run C15 (`.ci/run` on a clean clone of commit f2eacd0, six cores loaded 10 to 15 deep) the bench took 2,789 / 2,695 / 2,850 CPU seconds and 30 minutes a corner, with reruns_without_klu = 0: the settling run 577 / 563 / 559 s and each step run 908 to 947 s, about half as much again as in LP2 to LP4, because of the load. A 10 ps largest step, in place of 6.25 ps, cut the bench to 1,289 CPU seconds at ss but moved the lock point by 0.1 V of vctrl, so it was not kept (loop-step-cpu note).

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
