# Impulse sensitivity function and VCO phase noise

ngspice has no periodic noise analysis, so we estimate the VCO's phase noise from its impulse sensitivity function (ISF) and the noise of each source at the bias points of the cycle. model/isf.py holds the analytic ISF of the p-n class-B oscillator with 2f0 tail resonators from "Analysis and Design of a 195.6dBc/Hz Peak FoM P-N Class-B Oscillator with Transformer-Based Tail Filtering" (Section III-B and Appendix A), fed by the amplitudes and capacitances of the bench's own transient. The `isf` bench (model/isf_bench.py) checks the function against charge kicks on the transistor VCO and turns .noise at the cycle's bias points into phase noise by source in tail and fallback mode. Every phase-noise figure here is an estimate from the ISF and .noise, and covers white noise only (the 1/f² region).

## Terms

Phase φ is zero at the rising zero crossing of outp - outn, where the tank voltage is A1 sin φ. Every charge flows into the named node, and q_max = A1 C1 normalises them all. The denominator of every term is D = 1 + 4 (C2n/C1)(A2n/A1)² + 4 (C2p/C1)(A2p/A1)².

| source | kick | closed form | complete form (used for phase noise) |
|---|---|---|---|
| main tank | into outp, out of outn | (12): cos φ / D | the same |
| NMOS tail (ns) | into ns | (14): 2√2 (A2n/A1) sin(2φ - δn) / D | (6) with f of (13), through (A.2) |
| PMOS tail (ps) | into ps | (14): -2√2 (A2p/A1) sin(2φ - δp) / D | (6) with f of (13), through (A.2) |
| NMOS device, drain on outn | into the source, out of the drain | (16) | drain term of (16) plus the complete NMOS tail term |
| PMOS device, drain on outp | into the source, out of the drain | (17) | drain term of (17) plus the complete PMOS tail term |

The device on the other side of each pair has the same function half a cycle on. The paper writes the PMOS tail voltage with the opposite sign to the NMOS one, so the PMOS tail term carries a minus sign in our convention.

The closed form (14) keeps only the tail voltage's own 2f0 term. While one device of a pair is on, a charge on the tail node is shared with the tank through it, which is the f(φ) term of (6). In our VCO the tail nodes hardly swing (a few tens of mV against 1.5 V on the tank), so that sharing term leads and the closed forms miss the kicks by far (see doc/notes/isf-tail-closed-form.md). The complete form is

Γ2 = [C1 f(φ) cos φ / (2C1 + C2) + (C2/A1) V2'(φ) (g(φ)/(2C1 + C2) + (1 - g(φ))/C2)] / D,

with f(φ) = A1 sin φ / (2 (V2(φ) - Vcm)) from (13), g = min(|f|, 1), V2(φ) the tail node's mean plus its 2f0 term and V2' its slope in φ.

## Inputs from the transient

| input | measured as |
|---|---|
| f0, A1 | rising crossings and fundamental of outp - outn over the last 8 cycles |
| A2n, δn and A2p, δp | 2f0 term of ns and ps against φ, written as -A2n cos(2φ - δn) and +A2p cos(2φ - δp) |
| Vcm, ns and ps means | means over the same cycles |
| C1 | 1/(ω0² L1), with L1 read from spice/coil_main.spice |
| C2n, C2p | imaginary part of each tail network's admittance at 2f0 (.ac in the noise run), with the coil's own 1/(2ω0 L2) taken back out |

## Kick bench

The oscillator is spice/vco.spice with its coils, the bias block, the comparator, the quadrature divider and four converters into 2.74 x 2.74 um MIM loads, as in the loop bench's oscillator deck, at the codes of model/presets.py and vctrl = vdd/2. Instance lines are built from each .subckt line at run time, so the bench follows the cells as they change.

- One run without kicks gives the reference crossings, the swing and the bias points. The fallback run (20 ns) runs beside it.
- Three runs of 48 kicks each carry 20 kicks a source at 20 phases, plus 4 tank kicks at half charge. Each kick is a Gaussian charge pulse of 10 fC (0.4 to 0.7% of q_max) with a sigma of 6 ps, from a bench current source. Gaussian pulses leave the time step to the integrator, where PWL pulses would add breakpoints.
- The first kick comes at 6 ns, and the next waits at least 0.9 ns. The maximum step is 1/(50 x 3.36 GHz), at least 50 steps a cycle (the bench prints the count and fails under 50).
- Each step is read at its kick. A line with a rising/falling offset is fitted to the phase shift over the 0.65 ns before the kick, and a quadratic with the same offset over the 0.85 ns after it. The amplitude relaxes for nanoseconds after a kick and moves the phase on by several percent (doc/notes/isf-kick-windows.md). The ISF leaves that out, since it neglects the part of a kick across the trajectory, so the step at the kick instant is the one to compare.
- The analytic functions are averaged over the same Gaussian before they are compared.

The error of a term is 20 log10(1 + rms(measured - analytic) / rms(analytic)) over its 20 samples, so a factor of 2 reads 6.0 dB and a swapped sign 9.5 dB. tail_error_db is the worse of the two tails and device_error_db the worst of the four devices.

## Noise sources

One .noise run per mode holds every source, each in its own network:

- Main tank: the instances of the vco assembly across outp and outn (coil, bank, varactors) and the core's wire loads, biased at the tank's common mode through a 1 uH fixture coil, driven by a differential test current. Its input-referred noise current at f0 is the tank's noise.
- Tail tanks: the coil, the bank and the fallback switch on each tail node, other nets held at their mean voltages. Input-referred noise current at 2f0.
- Core devices: each of the four cross-coupled devices alone, its four terminals at the oscillator's voltages at 32 phases of the cycle (averaged over 8 cycles), its drain noise current at f0 read through a 1 ohm transresistance.

Each source then gives L(Δf) = mean over φ of Γ²(φ) i²(φ) / (2 q_max² Δω²) (Appendix A, (A.3) and (A.4)). Flicker noise, the tail current source and the bias block are not included.

## Results

From the isf bench in run C4 (`.ci/run` on a clean clone of commit 1d89274, 2026-12-22), schematic with estimated wire loads, at the calibrated codes of model/presets.py (cur and tail 7, 3 at tt, 7, 0 at ss and 2, 3 at ff; bands 9, 5 and 14). tt is 1.8 V and 27 C, ss 1.71 V and 105 C, ff 1.89 V and -40 C.

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| tank_error_db, (12) | 0.648 | 0.767 | 0.610 | at most 1.0 |
| tail_error_db, complete terms (worst tail) | 2.431 (ns) | 3.623 (ns) | 1.806 (ns) | at most 2.0 |
| device_error_db, complete terms (worst device) | 1.449 | 1.869 | 1.233 | at most 2.0 |
| tail_closed_error_db, (14) | 9.284 | 22.459 | 6.312 | |
| device_closed_error_db, (16) and (17) | 3.096 | 3.939 | 2.959 | |
| half_kick_step_ratio | 0.4905 | 0.5113 | 0.5060 | 0.5 when linear |
| L at 1 MHz, tail mode (dBc/Hz, estimate) | -127.47 | -124.20 | -129.81 | |
| L at 1 MHz, fallback (dBc/Hz, estimate) | -124.57 | -122.85 | -125.54 | |
| tail_benefit_db (fallback minus tail) | 2.90 | 1.36 | 4.27 | at least 0 |
| cpu_s | 171.0 | 165.5 | 175.0 | |

| oscillation, tail mode | tt | ss | ff |
|---|---|---|---|
| f0 (GHz) | 3.1894 | 3.2089 | 3.2039 |
| A1 (V, differential) | 1.784 | 1.467 | 1.870 |
| A1 in fallback (V) | 1.707 | 1.453 | 1.727 |
| A2n, A2p (mV) | 63.1, 85.6 | 11.1, 45.5 | 101.5, 107.2 |
| C1, C2n, C2p (pF) | 1.245, 1.010, 1.289 | 1.230, 0.900, 1.128 | 1.234, 0.895, 1.146 |
| D | 1.0136 | 1.0037 | 1.0208 |
| steps a cycle | 52.7 | 52.4 | 52.4 |

Phase noise at 1 MHz by source (dBc/Hz, estimate):

| source | tt tail | tt fallback | ss tail | ss fallback | ff tail | ff fallback |
|---|---|---|---|---|---|---|
| tank | -132.47 | -131.98 | -129.12 | -129.02 | -134.52 | -133.70 |
| NMOS pair | -132.37 | -130.32 | -128.39 | -128.36 | -135.18 | -131.62 |
| PMOS pair | -133.05 | -130.75 | -130.16 | -129.08 | -135.35 | -131.86 |
| NMOS tail network | -141.86 | -132.23 | -142.63 | -132.12 | -143.34 | -132.20 |
| PMOS tail network | -140.79 | -133.09 | -139.68 | -131.99 | -142.90 | -133.72 |
| total | -127.47 | -124.57 | -124.20 | -122.85 | -129.81 | -125.54 |

In tail mode the tank and the two pairs give nearly all of the noise at every corner. In fallback the switches across the tail coils add about 10 dB of tail-network noise, which is most of the tail mode's benefit at tt and all of it at ss, where the tail mode's amplitude is only 0.9% above fallback's and the benefit is 1.36 dB. At ff both tails swing about 100 mV at 2f0, the amplitude is 8% above fallback's and the benefit is 4.27 dB. At ss, at tail code 0, the NMOS tail swings only 11 mV at 2f0, which is where the closed-form tail term (14) misses most.

![Phase noise and ISF at tt](plots/phase_noise_tt.png)

The plot is made by `python3 -m model.plot_noise RUN doc/plots/phase_noise_tt.png` from the tt run's folder (build/signoff/NAME.sim.isf/spec/isf/tt), here that of run T1 (`signoff sim` of the isf bench at tt on 2026-12-22, with the circuits of commit 1d89274; its figures are C4's at tt). The lower panel shows the kicks against the complete terms.

## Open points

- tail_error_db misses its 2 dB limit at tt and ss on the NMOS tail (complete term 21% low in rms at tt and 32% low at ss in run C4), after three attempts (the isf-tail-closed-form note).
- The bench took 166 to 175 CPU seconds a corner in run C4; on the morning of 2026-12-22 it took 508 to 558 s under a load of 12 to 13 (the isf-kick-cpu note).
- Flicker noise, the tail current source and the bias block are not in the estimate.

## Using the model

`vco_phase_noise(workdir, header, netlist, vdd, mode, cur, tail, band)` in model/isf.py runs one 20 ns transient and one .noise run without kicks and returns (offsets in Hz, L in dBc/Hz, L by source, CPU seconds). It took about 40 s of CPU a mode at ss. It is there for the model's jitter estimate.
