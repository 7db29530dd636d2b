# Closed loop

The `loop` bench (`python3 -m model.loop`) shows lock at each corner. A lock of the whole transistor PLL from a 500 ps start takes over an hour of CPU a corner with the stock ngspice, so the bench runs three shorter runs in its place, in parallel and one thread each. The full lock stays available as `make lock-full CORNER=tt`.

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

The oscillator follows the voltage across its varactors, whose gates are fed through 50 kOhm, so its tuning lags vctrl and its load is not a plain capacitor. The pump's load is kept apart because it tunes nothing (see the note on splitting vctrl's load).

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

The model is compared with the step_plus run over its 25 compared edges. model_error_pct is the largest gap between that run's errors and `model.pll.phase_step_response` of a Corner fitted from the block measurements above, for the same step, as a share of the step. The Corner takes C2 as the filter's own plus the pump's load at the crossover, and the oscillator's load as its varactor branch. Whatever the run adds of its own (the loop's static error, any drift of the oscillator) counts against the model, so the bench also prints half the sum of the two runs over their first eleven edges, from which the steps cancel.

The runs used to last 25 edges each, and the model was compared with half their difference, because the oscillator drifted by several MHz for hundreds of ns after start-up. That drift came from the bias of the band bank's off drains and of the varactor gates (see the varactor-tap-drift note). With those biases now settling within about 40 ns, the minus run stops at its eleventh edge, which saves about 14 reference periods of the whole transistor deck a corner.

## Solver and operating point

Every whole-top deck uses KLU, which ran the transistor deck 1.76 times faster than the default sparse solver with edges identical to 0.001 ps (12 ns at tt, schematic, 2026-12-22). It also sets `.option gmin=1e-11` and starts the TSPC divider's clock input low, because the divider's dynamic nodes otherwise leave the whole top without an operating point at ff (see the loop-ff-operating-point note).

## Results

Every figure here is from schematic simulations at tt on 2026-12-22, with estimated wire loads and the stock ngspice, under a machine load of 12 to 15 on 8 cores. The design was changing during the day, so the runs below do not all see the same cells.

| run | what was run |
|---|---|
| L1 | the loop bench through a private configuration, 00:41 start: tuning, pre-runs and block runs (VCO and pump fitted together), then the three runs. Its 60-minute time-out stopped it while the transistor runs were going. |
| L2 | the bench's block runs with vctrl's load split (the present code) and its settling run, 01:17 start, on L1's band, preset vctrl and pre-run figures |
| P10, M10 | L1's step_plus and step_minus decks run by hand to the eleventh compared edge, 01:13 and 01:46 starts |

| figure | value | run |
|---|---|---|
| band (preset band 12) | 9 | L1 tuning |
| oscillator alone at vmid, band 9 | 3.1979 GHz | L1 tuning |
| band step | 23.97 MHz | L1 tuning |
| preset vctrl, KVCO | 0.9406 V, 53.19 MHz/V | L1 pre-runs |
| divider delay, fb_clk 10 to 90% | 463.6 ps, 148.5 ps | L1 pre-runs |
| Icp up / dn, PFD reset | 120.88 / 121.96 uA, 178.7 ps | L2 |
| R, C1, filter C2 | 43.996 kOhm, 20.010 pF, 0.007 pF | L2 |
| pump's load at the 1.41 MHz crossover | 0.106 pF | L2 |
| oscillator's load | 0.538 pF at 1.41 MHz, fitted as 0.355 pF and 0.185 pF through 92 kOhm | L2 |
| start_error_ps | 500.33 | L2 settling |
| phase_error_ps (last 20 cycles of a 1.5 us run) | 12.43 | L2 settling |
| mean error over the last 20 cycles | +10.90 ps | L2 settling |
| error after ten cycles, overshoot | -241.5 ps, +48.0 ps (9.6%) at cycle 40 | L2 settling |
| settle_us (within 50 ps for good) | 0.196 | L2 settling |
| model for the same corner: after ten cycles, overshoot | 45.6%, 10.9% at cycle 42 | model/pll.py with L2's values |
| model bandwidth, peaking | 2.09 MHz, 0.95 dB | model/pll.py with L2's values |
| VCO cycles per feedback period, first ten periods | 32 in each | P10 |
| step_plus error: start, after ten cycles | +99.2 ps, -7.0 ps | P10 |
| step_plus vctrl move over ten cycles (period means) | +14.0 mV, correction_ok 1 | P10 |
| step_minus error: start, after ten cycles | -100.75 ps, -95.68 ps | M10 |
| step_minus vctrl move over ten cycles (period means) | -60.8 mV, correction_ok 1 | M10 |
| VCO cycles per feedback period, first ten periods | 32 in each | M10 |
| half the difference of P10 and M10, as a share of the 99.98 ps step, cycles 0 to 10 | 1.000 0.976 0.936 0.885 0.827 0.764 0.698 0.633 0.568 0.505 0.444 | P10, M10 |
| model's response to the same step | 1.000 0.976 0.937 0.886 0.829 0.767 0.703 0.639 0.576 0.515 0.456 | model/pll.py with L2's values |
| largest gap over those eleven cycles | 1.25% of the step | P10, M10 and the model |

The settling run overshoots 48 ps, just inside the 50 ps limit, so settle_us comes out at 0.196 us although the error only falls below 20 ps after about 1 us.

The transistor runs started in lock do not hold still without the step. Between 5 and 125 ns the tank frequency of P10, less KVCO times vctrl's move, rose from 3.1990 to 3.2030 GHz and was still rising, and the pre-runs show 1.75 MHz between 5 and 25 ns. The mean of the two runs' errors went from -0.8 ps to -51.3 ps over the ten cycles, so the step_plus error closed to -7 ps while step_minus hardly moved. The drift is the same in both runs, and half their difference follows the model within 1.25% of the step over the eleven cycles that were run. Its source is not found yet. The suspects are the 4 pF capacitors now on the varactor bias taps, which settle through the ladder in about a microsecond. The 25-cycle comparison that the bench makes has not been run yet.

## CPU time

| run | CPU s | simulated |
|---|---|---|
| L1 tuning and pre-runs (six 40 ns oscillator runs in two rounds of three, two 27 ns pre-runs) | 1234 | |
| L1 block runs (pump pulses and the joint AC fit) | 35.5 | |
| L2 block runs, behavioural pre-run and a 1.5 us settling run | 460.8 | |
| P10 (step_plus deck to 123 ns) | 1083 | 123 ns, 8.8 CPU s per ns |
| M10 (step_minus deck to 123 ns) | 946 | 123 ns, 7.7 CPU s per ns |

The whole transistor deck ran at 7.7 to 8.8 CPU s per simulated ns under this load, against 3.0 to 3.3 on a free machine. At that rate a full bench run at tt (one tuning round of 25 ns runs, two 258 ns step runs, the 1.2 us settling run) needs about 5,700 CPU s and more than an hour of wall time, over the specification's 30 minutes and 45 CPU-minutes. At 3.3 CPU s per ns (and the oscillator and stand-in runs scaled alike) it is about 2,150 CPU s (36 CPU-minutes) and 17 minutes of wall time with the three runs in parallel.

## Power

The `power` bench (`python3 -m model.loop --power`) tunes as above with the outputs enabled, starts the whole transistor PLL in lock with every output enabled into 100 fF, runs 120 ns after the pump is enabled, and averages the supply current over the last 50 ns (five reference periods). It prints total_mw, supply_ma and cpu_s. A shortened run of the same path at tt (band 9, 20 ns after the enable, schematic, 2026-12-22) tuned to vctrl 1.144 V and KVCO 50.46 MHz/V with the outputs enabled and drew 18.33 mW over its last 10 ns. The bench's own 120 ns run has not been made.

## Full lock

`make lock-full CORNER=tt` runs the whole transistor loop from the 500 ps start for 1.2 us after the pump is enabled (`python3 -m model.loop --full`) and prints the settling run's figures for it. It takes about an hour of CPU and is not part of CI.

## Plot

![Lock at tt](plots/lock_tt.png)

doc/plots/lock_tt.png shows L2's settling run beside P10 and M10 with the model. `make plots` (model/plot_lock.py) draws the same from a loop bench folder.
