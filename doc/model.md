# Sampled loop model

The model (model/pll.py) is a charge-pump PLL that advances one reference period at a time. Its parameters come from block simulations at the corner being judged (model/blocks.py), and the `model` bench (model/model_bench.py) fits them, prints the loop's bandwidth, peaking and jitter, and closes the control logic around the model in cocotb for cold start and relock. The loop bench uses the same block functions and compares the model with the transistor loop on a phase step.

## Corner parameters

A `Corner` holds one corner's fitted parameters and is written as JSON (`Corner.to_json`, `Corner.from_json`), which is how the cocotb plant receives it.

| field | unit | meaning |
|---|---|---|
| vdd, vmid | V | supply and the hold level |
| icp_up, icp_dn | A | pump currents |
| r, c1, c2 | Ohm, F | zero resistor, its capacitor, and the rest of vctrl's capacitance (the filter's own and the pump's load at fc) |
| c_var_fast, c_var_branch, r_var_branch | F, F, Ohm | the varactor branch (zero when absent) |
| i_hold_leak | A | current into vctrl while the pump is off and vctrl floats (pump with cp_en low, and the VCO) |
| kvco | Hz/V | VCO gain at the lock point |
| t_reset | s | PFD reset pulse |
| div_delay | s | VCO tank crossing to fb_clk edge |
| f_ref, n | Hz, - | 100 MHz and 32 |
| bands_tail, bands_fallback | Hz | VCO frequency at vmid by band code |
| vctrl_min, vctrl_max | V | the pump window, 0.35 V to vdd - 0.35 V |
| amp_fallback, amp_tail | V | differential tank amplitude by cur code, and by cur and tail code |
| cmp_levels, stress_level_code | V, - | comparator threshold by amp_level code, and the stress-safe code |

## Loop equations

Each call of `SampledLoop.cycle` covers the half period before a reference edge and the half period after it, so the feedback edge paired with that reference edge falls in the same call when the loop is near lock. Inside a cycle the model moves from event to event (reference edge, feedback edge, end of the PFD reset, the lock-window samples, vctrl reaching the pump window), and the pump current is constant between events.

- PFD: up is set by the reference edge and dn by the feedback edge. When both are high they clear `t_reset` later. While cp_en is low the PFD is held in reset and ignores both edges. It is released at the start of the first cycle with cp_en high, which is the reference's falling edge, provided the cycle before had a reference pulse.
- Pump: the current into vctrl is `icp_up` while up is high, less `icp_dn` while dn is high. With cp_en low it is `i_hold_leak`.
- vctrl network: C2 to ground, R in series with C1, and the varactor branch (below). With x = (vctrl, the voltage on C1, the varactor gate's deviation), C dx/dt = -G x + b i, solved exactly over each constant current from the eigenvectors of -C⁻¹G. The integral of the tuning voltage over the segment is exact too.
- VCO: f = f_band(mode, band) + KVCO (vctrl - v_gate - vmid), with f_band the band table at vmid in tail or fallback mode.
- Divider: a feedback edge each time the VCO completes N = 32 cycles. The edge time is found by Newton steps on the exact cycle count.
- Pump window: once vctrl reaches 0.35 V or vdd - 0.35 V with the current pushing outward, the pump loses its current, so vctrl stays at the edge while C1 goes on charging through R.
- near: up is sampled `t_reset` + 100 ps after the reference edge and dn the same time after the feedback edge. near is high when both samples are low.
- vctrl_hold: vctrl is tied to vmid. C1 then settles through R (0.88 us at tt) and the gate through its own resistance.
- Loss of reference: with no reference edge, dn stays high from the next feedback edge until cp_en falls. That charge before the freeze, and the leakage over the hold, leave the VCO a little slow, so the feedback edge returns late.

`phase_s` is the feedback edge's time less the reference edge's, positive when feedback lags. It can be set between cycles, which moves the VCO's count.

### Varactor branch

The VCO's load on vctrl is not a plain capacitor. The varactor gates are fed through resistors from the bias ladder's taps (50 kOhm at first, 20 kOhm now), so part of the gate charge settles in nanoseconds to tens of nanoseconds, near the loop's band. With the first feeds, at tt (model bench run of 2026-12-22 started at 01:16, schematic, band 9 at vctrl 0.956 V) the load read 1.28 pF at 10 kHz, 0.67 pF at 1 MHz, 0.51 pF at 10 MHz and 0.40 pF at 100 MHz. The load is fitted from 1 to 50 MHz as `c_var_fast` in parallel with `c_var_branch` through `r_var_branch`, which leaves out the slow settling of the taps below 1 MHz. In the model this becomes a varactor Cv from vctrl to the gate node, with Cm and Rv from the gate to ground:

| model element | from the fit |
|---|---|
| Cv | c_var_fast + c_var_branch |
| Cm | c_var_fast Cv / c_var_branch |
| Rv | r_var_branch c_var_branch / (Cv + Cm) |

The VCO follows vctrl less the gate, so a step of vctrl first moves the tuning by c_var_fast / Cv of the step, then by all of it. With the branch set to zero, c_var_fast is plain capacitance beside C2.

## Closed loop

`closed_loop(corner)` gives the -3 dB bandwidth and the peaking of the continuous-time transfer from reference phase to output phase,

H(s) = G(s) / (1 + G(s)), G(s) = (Icp / 2π) Z(s) T(s) (2π KVCO / s) / N e^(-s (T_ref / 2 + t_div)),

where Z is the impedance of the vctrl network, T the tuning voltage per volt of vctrl, Icp the mean of the up and down currents, and t_div the divider's delay. The pump's sampling is carried as half a reference period of delay. The plan's typical values (120 uA, 44 kOhm, 20 pF, 0.5 pF, 55 MHz/V, no branch) give 2.03 MHz and 0.85 dB.

The bench also prints fc = Icp R KVCO / (2π N) and the third pole over fc, with C2 taken as the capacitance at vctrl at fc.

### Lock window

Calibration leaves the lock point anywhere within about 0.30 V of vmid (0.34 V at ss), and KVCO falls away from vmid, so the bandwidth and peaking are also taken over the window. At the lock band the bench measures the loaded oscillator 50 mV either side of five points, vmid - 0.35 V, vmid - 0.175 V, vmid, vmid + 0.175 V and vmid + 0.35 V, and takes each point's KVCO as the local slope. At each point it also repeats the AC runs of the VCO and the pump on vctrl, so that the varactor branch and the pump's load at that point's crossover follow vctrl too. `pll.lock_window` runs `closed_loop` with those fields changed, and the bench prints each point's vctrl, KVCO, fast varactor capacitance, bandwidth and peaking (window_0 to window_4), then bandwidth_low_mhz, bandwidth_high_mhz and peaking_window_db, the least and greatest bandwidth and the greatest peaking over the five points.

## Block measurements

Every run includes the corner's header and netlist from signoff, and every run has its own folder with the kit's start-up settings (see the note on finger binning). The decks are built by port name from the netlist's .subckt lines.

| function | runs | gives |
|---|---|---|
| pump_currents | bias and pump, .op with up or dn held on, vctrl held at vdd/2 | DC up and dn currents, vmid |
| band_tables | VCO with its tank loads (comparator, divider, converters) at vmid: tail mode at the all-zero code, each bit alone and the all-one code; fallback at the all-zero code, the top bit alone and the all-one code; then the unused code nearest 3.2 GHz in both modes as the check | band tables in both modes, fit error at the check band, the lock band |
| kvco | the lock band at the lock point ±50 mV, with the TSPC divider on ck0_raw and its dummy inputs on the other phases | KVCO, the lock vctrl and the divider delay |
| pump_pulses | bias, PFD and pump with vctrl held at the lock vctrl, reference and feedback through 50 Ohm with 50 ps edges, feedback lagging and leading by 150 and 450 ps | icp_up and icp_dn as the charge per period against lag, t_reset as the width of the shorter pulse |
| filter_values | AC of the filter alone; AC of the VCO alone and of the pump alone on vctrl at the lock point | R, C1, C2 of the filter; the VCO's branch fit; the pump's load at fc, which joins C2 |
| hold_leakage | .op of bias, pump with cp_en low and VCO, vctrl held at the lock point | i_hold_leak |
| kvco_window, vctrl_load | the loaded oscillator at five points of vmid ± 0.35 V, ±50 mV each; AC of the VCO and pump at each point | the lock window's KVCO and loads |
| divider_delay | the deck of the kvco runs, when neither of those showed an fb_clk edge after 6 ns | tank zero crossing to fb_clk rising edge |
| amplitude_tables | VCO at the check band and vmid: fallback at cur 0, the preset and 7, tail mode at tail codes 0, the preset and 7 | amplitude tables for the cocotb plant |
| pump_noise_density | .noise of bias and pump with both switches on | pump output current noise |

The bank is fitted as a capacitance superposition with one curvature term, 1/f² = a (1 + X + c X²), where X is the sum of the set bits' terms. The fit passes exactly through the seven tail-mode codes. Fallback uses the same bit terms with its own a, a scale of X and a curvature, fitted to its three codes. The check band's measured values then replace the fitted ones, and the lock band is the tail-mode code nearest 3.2 GHz.

The pump current is measured from pulses, not from the .op, because the gain of a short pulse is what the loop sees. The divider delay is traced back stage by stage from the fb_clk edge (output stage, each TSPC stage, the input inverter, the converter, the CML divider), so that no stage is taken modulo the VCO period. The gated buffers and the PFD are not simulated there; a capacitor of their input size stands in for each.

The oscillator runs last 9 ns from a kick of the tank, and frequency and amplitude are taken over the second half. On the 12 ns runs of the first full run at tt, cutting the waveforms at 9 ns moved the band runs' frequency by at most 0.25 MHz (1% of a band step), the frequency at cur 0 by 1.0 MHz, and the amplitude by up to 26 mV (2%).

The ten runs of the band fits give only a frequency, so they stop at 6 ns and read it from 3 to 6 ns. The two check runs still last 9 ns for their amplitude, and read their frequency over the same 3 to 6 ns, so the fit error compares like with like. On the 9 ns waveforms of run B1, reading 3 to 6 ns instead of 4.5 to 9 ns moved a band frequency by at most 0.56 MHz at tt, 0.33 MHz at ss and 1.42 MHz at ff (band 31, 6% of a band step), and the fit errors at the check band by at most 0.009 percentage points. The lock window's runs keep 9 ns, because at vmid + 0.35 V the oscillator is still settling there (see the model-bench-cpu note).

The cocotb plant also needs the amplitude against cur and tail code. It is interpolated between the measured codes, and tail mode at other cur codes is scaled with the fallback amplitude, which assumes that the tail gain does not move with cur. These tables are coarse. They set which codes calibration picks in the cocotb cases, not the loop's dynamics. The comparator levels and the stress-safe level are those of model/comparator.py.

## Jitter

The jitter rows are estimates. ngspice has no periodic noise analysis and its devices are silent in transient, so each source is a density from .noise or from the ISF, shaped by the loop:

| source | density | shaping |
|---|---|---|
| VCO, each mode | `model.isf.vco_phase_noise` at the lock band, preset cur and tail code (white device noise only) | 1/(1 + G) |
| reference | an assumed 100 MHz crystal oscillator: -135 dBc/Hz at 10 kHz, falling 20 dB a decade onto a -150 dBc/Hz floor | N G/(1 + G) |
| pump | output current noise with both switches on, times the share of the period they are on (t_reset f_ref) | (2π / Icp) N G/(1 + G) |
| R | 4kTR, through the divider of the vctrl shunt against R and C1 | T (2π KVCO / s) / (1 + G) |

Each is integrated from 10 kHz to 50 MHz at the VCO and turned into time at 3.2 GHz, which is the same time jitter at ck0. The dividers, PFD and buffers are not included.

## Cold start and relock

The bench writes its Corner as JSON and runs two cocotb cases (tests/logic/ctrl_cases.py) with the RTL around the model (model/plant.py). coldstart_model times reset to lock. relock_model locks, then removes the reference for 20 cycles and brings it back, 37 times in a row. The first 32 returns move the feedback edge against the reference by k/32 of the period (k = 0 to 31) on top of wherever the loss left it. The other five set the feedback edge 0.5, 1, 2, 3 and 4 ns behind the returning reference edge. Each relock is the time from the return to out_en high, and relock_us is the worst of all 37. relock_late_us is the worst of the five late returns alone, and relock_band_shift the largest band change.

## Comparison with the transistor loop

The loop bench computes loop.model_error_pct with `phase_step_response(corner, step_s, cycles)`:

1. The transistor run starts in lock with a phase step. Its error at each reference edge, feedback less reference, has the run's settled error taken off.
2. The model starts at the lock point of its own band table (`lock_point`), settles for 400 cycles, and moves its feedback edge by step_s. It returns the error at each of the next `cycles` reference edges, less its own settled error, so the first value is step_s. A reference that moves later is a step_s of the opposite sign.
3. step_s is the transistor run's first error after the step. The two sequences are aligned on that edge, and loop.model_error_pct is the largest gap between them over at least 25 edges, as a share of |step_s|.

## Results

From `signoff sim` of the model bench at each corner, one after another: runs M14T (tt, 2026-12-23 00:27 UTC), M14S (ss, 00:17 UTC) and M14F (ff, 00:23 UTC), all on commit d4e3221, schematic with estimated wire loads. Jitter figures are estimates from the ISF, .noise and the model.

| figure | specification | tt | ss | ff |
|---|---|---|---|---|
| bandwidth (MHz) | 1.4 to 2.8 | 1.577 | 2.363 | 2.080 |
| peaking (dB) | at most 1.5 | 1.05 | 0.69 | 1.20 |
| least bandwidth over vmid ± 0.35 V (MHz) | at least 1.4 | 1.115 | 0.732 | 1.438 |
| greatest bandwidth over vmid ± 0.35 V (MHz) | at most 2.8 | 2.437 | 2.415 | 2.409 |
| greatest peaking over vmid ± 0.35 V (dB) | at most 1.5 | 1.32 | 1.43 | 1.44 |
| jitter with tail resonators (ps rms) | at most 1.5 (stretch 1.2) | 0.743 | 1.163 | 0.658 |
| jitter in fallback (ps rms) | at most 2.5 | 0.744 | 1.163 | 0.659 |
| cold start (us) | at most 100 | 75.57 | 75.77 | 78.68 |
| relock, worst of 37 returns (us) | at most 5 | 3.50 | 3.17 | 2.77 |
| relock with the feedback edge 0.5 / 1 ns late (us) | | 1.17 / 1.24 | 1.10 / 1.11 | 1.13 / 1.51 |
| band shift across relock (codes) | 0 | 0 | 0 | 0 |
| cocotb failures | | 0 | 0 | 0 |

| lock window point | tt | ss | ff |
|---|---|---|---|
| vctrl (V) | 0.550 / 0.725 / 0.900 / 1.075 / 1.250 | 0.505 / 0.680 / 0.855 / 1.030 / 1.205 | 0.595 / 0.770 / 0.945 / 1.120 / 1.295 |
| KVCO (MHz/V) | 53.70 / 61.09 / 54.11 / 40.72 / 30.53 | 64.37 / 60.32 / 45.40 / 33.08 / 21.52 | 44.93 / 54.11 / 58.35 / 48.74 / 36.95 |
| bandwidth (MHz) | 2.130 / 2.437 / 2.118 / 1.510 / 1.115 | 2.415 / 2.240 / 1.587 / 1.110 / 0.732 | 1.845 / 2.231 / 2.409 / 1.961 / 1.438 |
| peaking (dB) | 0.98 / 0.89 / 0.92 / 1.08 / 1.32 | 0.70 / 0.71 / 0.83 / 1.03 / 1.43 | 1.43 / 1.24 / 1.15 / 1.24 / 1.44 |

| fitted parameter | tt | ss | ff |
|---|---|---|---|
| preset cur, tail code | 6, 3 | 7, 3 | 1, 3 |
| Icp up / dn (uA) | 120.57 / 120.63 | 96.39 / 97.54 | 149.19 / 145.98 |
| R (kOhm), C1 (pF) | 44.00, 20.01 | 51.52, 22.48 | 37.09, 17.67 |
| filter C2, pump's load at fc (pF) | 0.007, 0.119 | 0.008, 0.106 | 0.007, 0.110 |
| VCO's load: fast, branch (pF), branch R (kOhm) | 0.288, 0.111, 80.3 | 0.351, 0.162, 77.4 | 0.343, 0.233, 35.3 |
| branch fit error, 1 to 50 MHz (%) | 0.015 | 0.020 | 0.014 |
| C2 at fc (pF) | 0.525 | 0.624 | 0.691 |
| KVCO at the lock point (MHz/V) | 42.51 | 63.22 | 51.37 |
| lock band, lock vctrl (V), vmid (V) | 10, 1.090, 0.900 | 5, 0.635, 0.855 | 16, 1.099, 0.945 |
| t_reset (ps) | 184.2 | 244.2 | 140.2 |
| divider delay (ps) | 733.8 | 994.3 | 546.2 |
| leakage into vctrl with the pump off (nA) | -0.0008 | 0.0068 | -0.0006 |
| fc (MHz), third pole over fc | 1.122, 6.31 | 1.571, 3.24 | 1.399, 4.61 |
| band fit error at the check band, tail / fallback (%) | -0.008 / -0.024 | 0.009 / 0.042 | -0.072 / -0.091 |
| pump charge at zero error (fC) | -0.61 | 0.01 | -0.86 |
| pump noise share of the jitter (ps) | 0.730 | 1.149 | 0.642 |

The bench took 278.2 CPU seconds at tt (run MC1), 258.7 s at ss (MC2) and 290.9 s at ff (MC3), of which the lock window took 86.7, 83.8 and 92.9 s, with the band and phase-noise runs of the model-bench-cpu note. The table's figures are from the M14 runs.

The pump's current noise sets most of the jitter: at tt the VCO gives 0.047 ps in tail mode and 0.060 ps in fallback, the reference 0.112 ps, R 0.069 ps and the pump 0.730 ps.

The lock window misses its low row at tt and ss, because KVCO falls to 30.5 and 21.5 MHz/V at vmid + 0.35 V (see the loop-lock-window note). At the lock points themselves the bandwidth and peaking rows are met at every corner.

The relock is set by how far the returning reference sits from the feedback edge. A return within about 1 ns of lock relocks in 0.9 to 1.5 us, of which the loss flag's 16 cycles and the lock count's 64 cycles are 0.8 us, and the worst return phase, about half a period away, takes 2.8 to 3.5 us, since the phase comes back at the rate that the pump window's headroom allows (see the model-relock-return-phase note). No return slips a cycle.

The VCO's load is now fitted alone, with the pump's load added to C2 at fc, as in the loop bench (see the model-vctrl-load-fit note). The third pole sits at 3.24 fc at ss, under the plan's 4.5 fc (listed as vco_third_pole).

## Limits

- The jitter leaves out the dividers, the PFD and the buffers, and the VCO's noise from the ISF is white device noise only, so no flicker noise is counted in it.
- The lock window's KVCO comes from 9 ns runs of the loaded oscillator without the TSPC divider, and the lock point's from 13 ns runs with it. At tt the window's point at 1.075 V reads 40.72 MHz/V against 42.51 MHz/V at the lock point (1.090 V), so the two agree to a few percent.
- The varactor branch is fitted from 1 to 50 MHz, so whatever the load does below 1 MHz is not in the model. Before the varactor feeds and ladder changed, the taps added about 0.6 pF there at tt; that has not been measured again since.
- The model locks in tail mode at the lock band. A corner whose calibration ends in fallback would need the band and KVCO in that mode.
- In the pump runs the feedback edge comes from a 50 Ohm source with 50 ps edges, not from the TSPC output stage.
- The amplitude tables are coarse (see above), so the codes that calibration picks in the cocotb cases are not a prediction of the chip's.
- CPU time moves with the machine's speed, by up to a factor of two on this machine (see the loop-ci-cpu note).
