# Closed loop

The `loop` bench (`python3 -m model.loop`) shows lock at each corner. A lock of the whole transistor PLL from a 500 ps start takes 50 CPU-minutes or more a corner with the stock ngspice (run LX2), so the bench runs three shorter runs in its place, in parallel and one thread each. The full lock stays available as `make lock-full CORNER=tt`.

| run | oscillator and dividers | start | length | figures |
|---|---|---|---|---|
| settling | behavioural stand-in fitted at this corner, with the transistor bias, PFD, pump and filter | reference 500 ps behind feedback | 1.2 us after the pump is enabled | phase_error_ps, start_error_ps, settle_us |
| step_plus | transistors, the whole top | in lock, reference 100 ps early (feedback lags) | 25 compared reference edges | count_error, correction_ok, model_error_pct |
| step_minus | transistors, the whole top | in lock, reference 100 ps late | 11 compared reference edges | count_error, correction_ok |

The settling run's figures are followed by a printed line that names the run. Figures with a step_plus_ or step_minus_ prefix belong to that run, and count_error and correction_ok are the worse of the two transistor runs.

## Block measurements

Before the three runs the bench measures what the stand-in and the model need, through the corner's header and netlist.

| quantity | runs | method |
|---|---|---|
| band | tune_b* | oscillator with its real loads (bias, comparator, quadrature divider, converters) at vmid, three bands at a time, the band nearest 3.2 GHz |
| KVCO, preset vctrl | prerun_v* | whole top without reference at the guess ± 50 mV, a line through the two tank frequencies |
| first compared feedback edge | prerun_v* | the first fb_clk edge after 15 ns with another a period before it, interpolated to the preset vctrl |
| divider delay, fb_clk edge | prerun_v* | tank crossing, ip/in crossing, ck0_raw and fb_clk traced back stage by stage, and the 10 to 90% rise of fb_clk |
| Icp up and down, PFD reset | blocks/pump_pulses | model/blocks.py: charge per period against a feedback lag of ±150 and ±450 ps, vctrl held |
| R, C1, C2 | blocks/filter_ac | AC run of the filter alone, fitted |
| oscillator's load on vctrl | blocks/vco_ac | AC run of the VCO alone, fitted as c_var_fast in parallel with c_var_branch through r_var_branch |
| pump's load on vctrl | blocks/pump_ac | AC run of the pump alone, read at the crossover and added to C2 |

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

Every run repeats the pre-runs' start-up (a kick on the tank and on the quadrature divider), so its feedback edges are known before the reference starts. The reference has one edge a period before the first compared edge, 500 ps behind the feedback edge there, while the pump is still off. That edge clears whatever the PFD holds from the feedback edges of the start-up. Each later reference edge is then paired with the feedback edge nearest to it, even when the reference leads. The pump is enabled midway to the first compared edge, and vctrl and the filter's zero node start at the preset vctrl.

## Model comparison

Both step runs last 25 compared edges, and the model is compared with half their difference. model_error_pct is the largest gap between that half difference and `model.pll.phase_step_response` of a Corner fitted from the block measurements above, for the same step (model_step_ps, about 100 ps), as a share of the step. The Corner takes C2 as the filter's own plus the pump's load at the crossover, and the oscillator's load as its varactor branch. A drift that both runs share from the start (the oscillator's, or the loop's static error) cancels in the difference, and the bench also prints half the sum of the two runs over their first eleven edges, which is that common part.

For a while the minus run stopped at its eleventh edge and the model was compared with the plus run alone, which saved about 14 reference periods of the whole transistor deck a corner. With the codes of the recentred tail banks the start drift grew, and run C5 read 29.71 / 20.18 / 54.04% on that measure (see the loop-model-start-drift note). The half difference gives 2.79 / 1.86 / 0.73% on the same circuits (runs LC6T, LC6S and LC6F, `signoff sim` of the loop bench on commit 9603741, 2026-12-22).

## Solver and operating point

Every whole-top deck uses KLU, which ran the transistor deck 1.76 times faster than the default sparse solver with edges identical to 0.001 ps (12 ns at tt, schematic, 2026-12-22). It also sets `.option gmin=1e-11` and starts the TSPC divider's clock input low, because the divider's dynamic nodes otherwise leave the whole top without an operating point at ff (see the loop-ff-operating-point note).

## Results

Every figure here comes from run C4, which is `.ci/run` on a clean clone of commit 1d89274 on 2026-12-22 (schematic, estimated wire loads, stock ngspice 45). The bench ran at each corner with the preset codes of model/presets.py.

| figure | tt | ss | ff |
|---|---|---|---|
| band, cur code, tail code | 9, 7, 3 | 5, 7, 0 | 14, 2, 3 |
| oscillator alone at vmid at that band | 3.1888 GHz | 3.2079 GHz | 3.2031 GHz |
| band step | 25.43 MHz | 29.43 MHz | 21.86 MHz |
| preset vctrl, KVCO at the lock point | 1.1199 V, 39.17 MHz/V | 0.6915 V, 57.23 MHz/V | 0.8632 V, 50.39 MHz/V |
| divider delay, fb_clk 10 to 90% | 422.5 ps, 149.2 ps | 677.1 ps, 192.6 ps | 239.1 ps, 118.1 ps |
| Icp up / dn, PFD reset | 120.51 / 120.54 uA, 184.2 ps | 97.12 / 98.67 uA, 244.2 ps | 150.05 / 147.12 uA, 140.2 ps |
| R, C1 | 44.00 kOhm, 20.01 pF | 51.52 kOhm, 22.48 pF | 37.09 kOhm, 17.67 pF |
| C2 at the crossover (filter, pump and oscillator) | 0.571 pF | 0.624 pF | 0.831 pF |
| oscillator's load: fast, branch, branch R | 0.304 pF, 0.134 pF, 66.7 kOhm | 0.346 pF, 0.165 pF, 73.8 kOhm | 0.395 pF, 0.321 pF, 27.8 kOhm |
| settling run: start error | 500.32 ps | 500.30 ps | 500.43 ps |
| settling run: largest error over the last 20 cycles (lock rows) | 39.25 ps | 10.92 ps | 22.24 ps |
| settling run: mean error over the last 20 cycles | 34.47 ps | 9.16 ps | 18.53 ps |
| settling run: within 50 ps for good from | 0.83 us | 0.21 us | 0.65 us |
| step_plus: start error, after ten cycles | 99.07 ps, 65.64 ps | 99.29 ps, 40.69 ps | 99.74 ps, 56.65 ps |
| step_minus: start error, after ten cycles | -100.89 ps, -47.12 ps | -100.70 ps, -52.12 ps | -100.18 ps, -45.42 ps |
| vctrl move over ten cycles, plus and minus | +12.2 mV, -63.1 mV | +18.9 mV, -45.7 mV | +17.9 mV, -57.2 mV |
| count error, correction | 0, 1 | 0, 1 | 0, 1 |
| half the sum of the two runs, start and cycle 10 | -0.91 ps, +9.26 ps | -0.71 ps, -5.72 ps | -0.22 ps, +5.61 ps |
| model_error_pct (step_plus against the model, 25 cycles) | 17.07% | 5.25% | 19.50% |

The settling run at tt ends on the slow tail of the loop's zero (R C1 is 0.88 us): it overshoots to +57 ps at 0.64 us and falls to +30 ps at 1.2 us, which is why its last 20 cycles read 39 ps and their mean 34 ps.

The two transistor runs now drift together by 6 to 9 ps over ten cycles, where they drifted by 50 ps before the VCO's bias was made to settle within about 40 ns (see the vco-varactor-tap-drift note). What remains still counts against the model in model_error_pct, which is why ff, with the largest drift, has the least margin (19.50% against 20%).

## CPU time

| run | tt | ss | ff |
|---|---|---|---|
| tuning and pre-runs (three 25 ns oscillator runs at once, two 27 ns whole-top pre-runs at once) | 263.6 | 267.1 | 289.4 |
| block runs (pump pulses, AC runs of the filter, pump and oscillator) | 12.0 | 10.1 | 15.1 |
| settling run (1.2 us, behavioural oscillator and dividers) | 131.6 | 124.6 | 134.5 |
| step_plus (whole top, 25 cycles) | 641.8 | 661.2 | 667.3 |
| step_minus (whole top, ten cycles) | 351.1 | 328.8 | 379.2 |
| the bench | 1,404.0 | 1,396.0 | 1,492.6 |

CPU seconds of run C4, in which the loop bench ran at each corner beside the other benches and a full-lock run. In run C3, an hour earlier, the same bench took 1,050 / 1,019 / 1,094 CPU seconds (the ss figure with the old ss tail code). The three runs go in parallel, so the bench's wall time is about that of the tuning, the pre-runs and step_plus: 9.3 minutes at tt in run T2, a `signoff sim` of the same bench on a machine otherwise nearly idle. The same bench took 2,130 CPU seconds at tt on the morning of 2026-12-22 with the same decks, so these figures move with the machine's speed by up to a factor of two (see the loop-ci-cpu note).

## Power

The `power` bench (`python3 -m model.loop --power`) tunes as above with the outputs enabled, starts the whole transistor PLL in lock with every output enabled into 100 fF, runs 60 ns after the pump is enabled, and averages the supply current over the last 40 ns (four reference periods). It prints total_mw, supply_ma, supply_drift_pct (the second half of that window against the first) and cpu_s. In run C4 it drew 29.145 mW at tt (16.19 mA), with a drift of -0.011% between the halves and 1.69 ps of phase error, in 497 CPU seconds (364 in C3). A 120 ns run averaged over its last 50 ns gave the same 29.14 mW (run LP of the morning).

## Full lock

`make lock-full CORNER=tt` runs the whole transistor loop from the 500 ps start for 1.2 us after the pump is enabled (`python3 -m model.loop --full`) and prints the settling run's figures for it. It is not part of CI. It makes no step runs, so `signoff sim` reports the count, correction and model rows as not measured and the target exits non-zero; the figures it prints are still those of the full run.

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
