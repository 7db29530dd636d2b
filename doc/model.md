# Sampled loop model

The model (model/pll.py) is a charge-pump PLL that advances one reference period at a time. Its parameters come from block simulations at the corner being judged (model/blocks.py), and the `model` bench (model/model_bench.py) fits them, prints the loop's bandwidth, peaking and jitter, and closes the control logic around the model in cocotb for cold start and relock. The loop bench uses the same block functions and compares the model with the transistor loop on a phase step.

## Corner parameters

A `Corner` holds one corner's fitted parameters and is written as JSON (`Corner.to_json`, `Corner.from_json`), which is how the cocotb plant receives it.

| field | unit | meaning |
|---|---|---|
| vdd, vmid | V | supply and the hold level |
| icp_up, icp_dn | A | pump currents |
| r, c1, c2 | Ohm, F | zero resistor, its capacitor, and the rest of vctrl's capacitance |
| c_var_fast, c_var_branch, r_var_branch | F, F, Ohm | the varactor branch (zero when absent) |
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

- PFD: up is set by the reference edge and dn by the feedback edge. When both are high they clear `t_reset` later.
- Pump: the current into vctrl is `icp_up` while up is high, less `icp_dn` while dn is high, and zero when cp_en is low.
- vctrl network: C2 to ground, R in series with C1, and the varactor branch (below). With x = (vctrl, the voltage on C1, the varactor gate's deviation), C dx/dt = -G x + b i, solved exactly over each constant current from the eigenvectors of -C⁻¹G. The integral of the tuning voltage over the segment is exact too.
- VCO: f = f_band(mode, band) + KVCO (vctrl - v_gate - vmid), with f_band the band table at vmid in tail or fallback mode.
- Divider: a feedback edge each time the VCO completes N = 32 cycles. The edge time is found by Newton steps on the exact cycle count.
- Pump window: once vctrl reaches 0.35 V or vdd - 0.35 V with the current pushing outward, the pump loses its current, so vctrl stays at the edge while C1 goes on charging through R.
- near: up is sampled `t_reset` + 100 ps after the reference edge and dn the same time after the feedback edge. near is high when both samples are low.
- vctrl_hold: vctrl is tied to vmid. C1 then settles through R (0.88 us at tt) and the gate through its own resistance.
- Loss of reference: with no reference edge, dn stays high from the next feedback edge until cp_en falls.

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

## Block measurements

Every run includes the corner's header and netlist from signoff, and every run has its own folder with the kit's start-up settings (see the note on finger binning). The decks are built by port name from the netlist's .subckt lines.

| function | runs | gives |
|---|---|---|
| pump_currents | bias and pump, .op with up or dn held on, vctrl held at vdd/2 | DC up and dn currents, vmid |
| band_tables | VCO with its tank loads (comparator, divider, converters) at vmid: tail mode at the all-zero code, each bit alone and the all-one code; fallback at the all-zero code, the top bit alone and the all-one code; then the unused code nearest 3.2 GHz in both modes as the check | band tables in both modes, fit error at the check band, the lock band |
| kvco | the lock band at the lock point ±50 mV, with the TSPC divider on ck0_raw and its dummy inputs on the other phases | KVCO, the lock vctrl and the divider delay |
| pump_pulses | bias, PFD and pump with vctrl held at the lock vctrl, reference and feedback through 50 Ohm with 50 ps edges, feedback lagging and leading by 150 and 450 ps | icp_up and icp_dn as the charge per period against lag, t_reset as the width of the shorter pulse |
| filter_values | AC of the filter alone; AC of the pump and VCO on vctrl at the lock point | R, C1, C2 of the filter; the load's branch fit; C2 plus the load at fc |
| divider_delay | the deck of the kvco runs, when neither of those showed an fb_clk edge after 6 ns | tank zero crossing to fb_clk rising edge |
| amplitude_tables | VCO at the check band and vmid: fallback at cur 0, the preset and 7, tail mode at tail codes 0, the preset and 7 | amplitude tables for the cocotb plant |
| pump_noise_density | .noise of bias and pump with both switches on | pump output current noise |

The bank is fitted as a capacitance superposition with one curvature term, 1/f² = a (1 + X + c X²), where X is the sum of the set bits' terms. The fit passes exactly through the seven tail-mode codes. Fallback uses the same bit terms with its own a, a scale of X and a curvature, fitted to its three codes. The check band's measured values then replace the fitted ones, and the lock band is the tail-mode code nearest 3.2 GHz.

The pump current is measured from pulses, not from the .op, because the gain of a short pulse is what the loop sees. The divider delay is traced back stage by stage from the fb_clk edge (output stage, each TSPC stage, the input inverter, the converter, the CML divider), so that no stage is taken modulo the VCO period. The gated buffers and the PFD are not simulated there; a capacitor of their input size stands in for each.

The oscillator runs last 9 ns from a kick of the tank, and frequency and amplitude are taken over the second half. On the 12 ns runs of the first full run at tt, cutting the waveforms at 9 ns moved the band runs' frequency by at most 0.25 MHz (1% of a band step), the frequency at cur 0 by 1.0 MHz, and the amplitude by up to 26 mV (2%).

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

## Comparison with the transistor loop

The loop bench computes loop.model_error_pct with `phase_step_response(corner, step_s, cycles)`:

1. The transistor run starts in lock with a phase step. Its error at each reference edge, feedback less reference, has the run's settled error taken off.
2. The model starts at the lock point of its own band table (`lock_point`), settles for 400 cycles, and moves its feedback edge by step_s. It returns the error at each of the next `cycles` reference edges, less its own settled error, so the first value is step_s. A reference that moves later is a step_s of the opposite sign.
3. step_s is the transistor run's first error after the step. The two sequences are aligned on that edge, and loop.model_error_pct is the largest gap between them over at least 25 edges, as a share of |step_s|.

## Results

From the `model` bench in run C4 (`.ci/run` on a clean clone of commit 1d89274, 2026-12-22), schematic with estimated wire loads. Jitter figures are estimates from the ISF, .noise and the model.

| figure | specification | tt | ss | ff |
|---|---|---|---|---|
| bandwidth (MHz) | 1.4 to 2.8 | 1.483 | 2.053 | 2.070 |
| peaking (dB) | at most 1.5 | 1.10 | 0.75 | 1.27 |
| jitter with tail resonators (ps rms) | at most 1.5 (stretch 1.2) | 0.727 | 1.068 | 0.652 |
| jitter in fallback (ps rms) | at most 2.5 | 0.728 | 1.068 | 0.653 |
| cold start (us) | at most 100 | 74.99 | 73.43 | 75.36 |
| relock, worst return phase (us) | at most 5 | 3.88 | 4.44 | 3.41 |
| band shift across relock (codes) | 0 | 0 | 0 | 0 |
| cocotb failures | | 0 | 0 | 0 |

| fitted parameter | tt | ss | ff |
|---|---|---|---|
| preset cur, tail code | 7, 3 | 7, 0 | 2, 3 |
| Icp up / dn (uA) | 120.32 / 120.32 | 97.18 / 98.76 | 150.11 / 146.92 |
| R (kOhm), C1 (pF) | 44.00, 20.01 | 51.52, 22.48 | 37.09, 17.67 |
| filter C2 (pF) | 0.007 | 0.008 | 0.007 |
| vctrl load: fast, branch (pF), branch R (kOhm) | 0.358, 0.159, 74.7 | 0.401, 0.206, 69.9 | 0.453, 0.352, 29.0 |
| branch fit error, 1 to 50 MHz (%) | 1.6 | 0.9 | 1.6 |
| C2 at fc (pF) | 0.524 | 0.611 | 0.809 |
| KVCO at the lock point (MHz/V) | 40.11 | 55.37 | 50.33 |
| lock band, lock vctrl (V), vmid (V) | 9, 1.150, 0.900 | 5, 0.717, 0.855 | 14, 0.888, 0.945 |
| t_reset (ps) | 184.2 | 244.2 | 140.2 |
| divider delay (ps) | 734.4 | 994.8 | 546.9 |
| fc (MHz), third pole over fc | 1.056, 6.71 | 1.390, 3.74 | 1.379, 4.02 |
| band fit error at the check band, tail / fallback (%) | -0.009 / -0.045 | 0.002 / 0.003 | -0.055 / -0.069 |
| pump charge at zero error (fC) | -0.74 | 0.02 | -0.51 |
| pump noise share of the jitter (ps) | 0.714 | 1.055 | 0.636 |
| CPU (s) | 213.0 | 183.3 | 233.4 |

The pump's current noise sets most of the jitter: at tt the VCO gives 0.041 ps in tail mode and 0.057 ps in fallback, the reference 0.109 ps, R 0.067 ps and the pump 0.714 ps.

The tt lock point sits at 1.15 V, where the varactor's KVCO has fallen to 40 MHz/V, so tt has the narrowest bandwidth (1.48 MHz) and the widest third-pole ratio. The third pole sits under the plan's 4.5 fc at ss and ff, because the VCO's load on vctrl (0.61 and 0.81 pF with the pump at fc) is larger than the 0.35 to 0.43 pF of the plan (listed as vco_third_pole). The earlier runs of this bench, before the VCO's bias change and the new presets, missed the bandwidth row at ss with 1.15 MHz (see the model-ss-bandwidth note).

## Limits

- The jitter leaves out the dividers, the PFD and the buffers, and the VCO's noise from the ISF is white device noise only, so no flicker noise is counted in it.
- The varactor branch is fitted from 1 to 50 MHz, so whatever the load does below 1 MHz is not in the model. Before the varactor feeds and ladder changed, the taps added about 0.6 pF there at tt; that has not been measured again since.
- The model locks in tail mode at the lock band. A corner whose calibration ends in fallback would need the band and KVCO in that mode.
- In the pump runs the feedback edge comes from a 50 Ohm source with 50 ps edges, not from the TSPC output stage.
- The amplitude tables are coarse (see above), so the codes that calibration picks in the cocotb cases are not a prediction of the chip's.
- CPU time moves with the machine's speed, by up to a factor of two on this machine (see the loop-ci-cpu note).
