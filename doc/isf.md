# Impulse sensitivity function and VCO phase noise

ngspice has no periodic noise analysis, so we estimate the VCO's phase noise from its impulse sensitivity function (ISF) and the noise of each source at the bias points of the cycle. model/isf.py holds the analytic ISF of the p-n class-B oscillator with 2f0 tail resonators from "Analysis and Design of a 195.6dBc/Hz Peak FoM P-N Class-B Oscillator with Transformer-Based Tail Filtering" (Section III-B and Appendix A), fed by the amplitudes and capacitances of the bench's own transient. The `isf` bench (model/isf_bench.py) checks the function against charge kicks on the transistor VCO and turns .noise at the cycle's bias points into phase noise by source in tail and fallback mode. Every phase-noise figure here is an estimate from the ISF and .noise.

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

- One run without kicks gives the reference crossings, the swing, the bias points and the VCO's supply current. The fallback run (20 ns) runs beside it.
- Three runs of 48 kicks each carry 20 kicks a source at 20 phases, plus 4 tank kicks at half charge. Each kick is a Gaussian charge pulse of 10 fC (0.4 to 0.7% of q_max) with a sigma of 6 ps, from a bench current source. Gaussian pulses leave the time step to the integrator, where PWL pulses would add breakpoints.
- The first kick comes at 6 ns, and the next waits at least 0.9 ns. The maximum step is 1/(50 x 3.36 GHz), at least 50 steps a cycle (the bench prints the count and fails under 50).
- Each step is read at its kick. A line with a rising/falling offset is fitted to the phase shift over the 0.65 ns before the kick, and a quadratic with the same offset over the 0.85 ns after it. The amplitude relaxes for nanoseconds after a kick and moves the phase on by several percent (doc/notes/isf-kick-windows.md). The ISF leaves that out, since it neglects the part of a kick across the trajectory, so the step at the kick instant is the one to compare.
- The analytic functions are averaged over the same Gaussian before they are compared.

The error of a term is 20 log10(1 + rms(measured - analytic) / rms(analytic)) over its 20 samples, so a factor of 2 reads 6.0 dB and a swapped sign 9.5 dB. tail_error_db is the worse of the two tails and device_error_db the worst of the four devices.

## Noise sources

Every source is a noise current into a node whose ISF the model holds. Three .noise decks a mode hold each network or device alone, its other nets at the oscillator's voltages from the run without kicks, so that a test source sees nothing else.

| source | what it holds | noise | ISF |
|---|---|---|---|
| coil | the tank coil and the core's wiring on the tank | 4kT Re(Y) at f0 | tank (12) |
| bank | the band bank with its switches and bias resistors | 4kT Re(Y) at f0 | tank (12) |
| varactor | the varactor slices with their series resistance, feeds and ladder | 4kT Re(Y) at f0 | tank (12) |
| comparator | the amplitude comparator on the tank (peak detector, common-mode resistors) | .noise at f0 | tank (12) |
| divider | the quadrature divider's clock pairs | .noise at f0 | tank (12) |
| tail_n, tail_p | each tail node's coil, bank and fallback switch | 4kT Re(Y) at 2f0 | complete tail term |
| nmos, pmos | each cross-coupled device at 32 bias points | drain current, .noise | complete device term |
| mirror | the tail current source (mirror segments, diode, trim switches, Ctop) at 32 bias points | current into ps, .noise | complete PMOS tail term |
| bias | the bias block's noise on ib_vco, through the mirror | the same run as the mirror | complete PMOS tail term |
| flicker | the 1/f parts of the pair, the mirror and the bias | .noise over the offsets | dc term of each |

The converters hang on the divider's outputs and not on the tank, so they are not a source of their own. The tank networks and the loads each get their own test current across the tank, biased at its common mode through two 1 µH fixture coils, which carry no noise. The passive networks take their noise from their admittance because .noise finds none in the varactor's series resistance and reads the on switches low (the isf-network-noise note). The comparator and the divider carry bias current, so they keep .noise, at the tank's mean voltage.

The tail source network is grown from the far end of the PMOS tail coil (vt) through the core's nets, and stops at the tail nodes, the tank, the rails and the control nets. The bias block joins it at ib_vco with its other outputs held. At each bias point ps is held at vt's voltage at that phase less the coil's mean drop, so the mirror sees the oscillator's own vt, in triode where the cycle puts it there. Its noise then reaches ps through the coil with Ctop's shunt at 2f0 included, read through a 1 ohm transresistance. The coil and the fallback switch sit in this deck only to carry that current, and their noise counts in tail_p. Each device's parts of the output noise are read from .noise with its summary (the isf-noise-parts note), which splits the mirror from the bias and the 1/f parts from the thermal ones.

A white source of density i²(φ) near the harmonics and i_l²(φ, Δf) at the offset gives

L(Δf) = [mean Γ² i² - (mean Γ i)² + (mean Γ i_l)²] / (2 q_max² Δω²),

which is Γ_rms² i² / (2 q_max² Δω²) of (A.3) and (A.4) when the two densities are equal. The pair, the mirror and the bias use the low-frequency density in the dc term. The mirror's and the bias's density near the harmonics is the one at 2f0. The 1/f part of a device modulates one noise at every phase, so the phase drifts at mean(Γ i_f)/q_max and

L_f(Δf) = (mean Γ i_f)² / (2 q_max² Δω²),

with i_f(φ, Δf) the 1/f density at the offset. The bench prints the 1/f³ corner of each mode (where flicker meets the sum of the white sources) and each device group's own 1/f corner, averaged over the cycle. The .noise sweep runs from 10 kHz to 100 MHz at 10 points a decade.

## Figure of merit

FoM = -L(1 MHz) + 20 log(f0 / 1 MHz) - 10 log(P / 1 mW), where P is vdd times the VCO's mean supply current over the last 8 cycles of the same run. A 0 V source at the vco assembly's vdd pin meters that current, which feeds the tail source and its diode and the bias of the banks and varactors.

We judge the figure against eq. (1) of the reference paper (Section II), the FoM of a tank of quality factor Q with no other noise at full efficiency:

FoM_MAX = 10 log(2 Q² · 1 mW / (k T)), which is 173.8 dBc/Hz + 10 log(2Q²) at 300 K.

Q is the tank's at f0 with every network and load across it, ω0 C1 over the sum of their conductances, and T is the corner's temperature. The excess noise factor ENF = FoM_MAX - FoM of eq. (2) then shows the topology's own cost. The lowest ENF in the paper's Table I is 4.3 dB, so an estimate below that deserves suspicion, and the bench fails when the FoM of either mode exceeds FoM_MAX.

## Results

From the isf bench run by `signoff sim` at ss, ff and tt on 2026-12-22 (ending 17:58, 18:01 and 18:03 UTC) with the circuits and code of commit 4e25433, schematic with estimated wire loads, at the calibrated codes of model/presets.py (cur and tail 7, 3 at tt, 7, 0 at ss and 2, 3 at ff; bands 9, 5 and 14). tt is 1.8 V and 27 C, ss 1.71 V and 105 C, ff 1.89 V and -40 C. Phase noise, FoM and ENF are estimates.

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| tank_error_db, (12) | 0.642 | 0.768 | 0.610 | at most 1.0 |
| tail_error_db, complete terms (worst tail) | 2.430 (ns) | 3.623 (ns) | 1.807 (ns) | at most 2.0 |
| device_error_db, complete terms (worst device) | 1.448 | 1.869 | 1.233 | at most 2.0 |
| tail_closed_error_db, (14) | 9.281 | 22.460 | 6.312 | |
| device_closed_error_db, (16) and (17) | 3.096 | 3.939 | 2.959 | |
| half_kick_step_ratio | 0.4902 | 0.5111 | 0.5060 | 0.5 when linear |
| L at 1 MHz, tail mode (dBc/Hz) | -127.18 | -124.01 | -129.52 | |
| L at 1 MHz, fallback (dBc/Hz) | -124.02 | -122.55 | -124.70 | |
| tail_benefit_db (fallback minus tail) | 3.16 | 1.47 | 4.82 | at least 0 |
| VCO supply current, tail mode (mA) | 4.548 | 4.042 | 4.242 | |
| of which the tail source (mA) | 4.005 | 3.564 | 3.626 | |
| core power, tail mode (mW) | 8.186 | 6.912 | 8.017 | |
| core power, fallback (mW) | 8.385 | 6.944 | 8.229 | |
| FoM, tail mode (dBc/Hz) | 188.13 | 185.74 | 190.59 | |
| FoM, fallback (dBc/Hz) | 184.86 | 184.25 | 185.63 | |
| loaded tank Q at f0 | 8.66 | 7.69 | 9.92 | |
| FoM_MAX (dBc/Hz) | 195.59 | 193.55 | 197.87 | |
| ENF, tail mode (dB) | 7.46 | 7.81 | 7.27 | |
| 1/f³ corner, tail mode (kHz) | 1.6 | 0.8 | 5.6 | |
| 1/f³ corner, fallback (kHz) | 6.1 | 0.3 | 10.8 | |
| cpu_s | 133.3 | 129.7 | 158.0 | |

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
| coil | -133.30 | -132.82 | -130.06 | -129.96 | -135.21 | -134.38 |
| bank | -139.97 | -139.49 | -136.14 | -136.05 | -142.91 | -142.13 |
| varactor | -146.75 | -146.26 | -143.05 | -142.97 | -149.18 | -148.40 |
| comparator | -162.85 | -162.37 | -160.58 | -160.49 | -163.67 | -162.87 |
| divider | -156.33 | -155.83 | -151.72 | -151.64 | -160.11 | -159.29 |
| NMOS pair | -132.37 | -130.32 | -128.39 | -128.36 | -135.18 | -131.62 |
| PMOS pair | -133.05 | -130.75 | -130.16 | -129.08 | -135.35 | -131.86 |
| NMOS tail network | -141.66 | -131.23 | -142.63 | -131.35 | -143.20 | -130.12 |
| PMOS tail network | -140.57 | -132.44 | -139.67 | -131.37 | -142.73 | -133.03 |
| tail mirror | -145.90 | -142.49 | -145.05 | -142.64 | -146.79 | -142.99 |
| bias | -142.47 | -140.27 | -141.79 | -145.08 | -146.90 | -149.08 |
| flicker | -151.42 | -142.90 | -150.91 | -152.70 | -148.67 | -141.33 |
| total | -127.18 | -124.02 | -124.01 | -122.55 | -129.52 | -124.70 |

| flicker at 1 MHz by origin (dBc/Hz) | tt tail | tt fallback | ss tail | ss fallback | ff tail | ff fallback |
|---|---|---|---|---|---|---|
| NMOS pair | -160.40 | -143.91 | -154.81 | -155.21 | -150.03 | -141.45 |
| PMOS pair | -181.43 | -167.54 | -180.47 | -168.42 | -169.53 | -176.01 |
| tail mirror | -166.31 | -164.11 | -166.83 | -170.17 | -169.36 | -171.72 |
| bias | -152.18 | -149.98 | -153.38 | -156.73 | -154.64 | -157.04 |

| 1/f corner of the device noise, tail mode (kHz) | tt | ss | ff |
|---|---|---|---|
| NMOS pair | 58,400 | 60,300 | 60,900 |
| PMOS pair | 257 | 217 | 289 |
| tail mirror | 65 | 51 | 112 |
| bias | 64 | 39 | 111 |

The coil and the two pairs still give most of the noise at every corner, and the bank is next, 6 to 8 dB below the coil. The varactor adds little because it is a small part of the tank (about 86 fF of 1.245 pF at tt). The mirror and the bias reach the phase only through the tail term's dc part, which is 3e-4 for a steady noise. Their share comes from vt's 2f0 ripple (±12 mV at tt), which moves the bias noise that the triode mirror passes by ±11% over the cycle, in step with the tail term. In fallback the switches across the tail coils add 8 to 13 dB of tail-network noise, and at ff the NMOS pair's 1/f noise also rises 9 dB through its dc term, which together make the tail mode's benefit of 4.82 dB there.

The FoM moved from 188.8, 186.3 and 191.4 dBc/Hz in run C4 to 188.13, 185.74 and 190.59 dBc/Hz, because the metered supply current (4.55 mA at tt) is above the tail source's own 4.00 mA (0.43 dB at tt) and because the new sources and the networks' noise from their admittance add 0.29 dB (from -127.47 dBc/Hz at tt). Against the loaded tank's Q (7.7 to 9.9 with the banks and loads, below the coil's 11), the ENF is 7.3 to 7.8 dB at every corner. That is within the range of the paper's Table I (4.3 to 8.7 dB), so the estimate is plausible. The highest FoM, at ff, comes from the tank's higher Q when cold and a Boltzmann term 1.1 dB below that at 27 C.

![Phase noise and ISF at tt](plots/phase_noise_tt.png)

The plot is made by `python3 -m model.plot_noise RUN doc/plots/phase_noise_tt.png` from the tt run's folder (build/signoff/NAME.sim.isf/spec/isf/tt), here the tt run above. The upper panel shows every source in tail mode and both totals, and the lower panel the kicks against the complete terms.

## Open points

- tail_error_db misses its 2 dB limit at tt and ss on the NMOS tail (complete term 21% low in rms at tt and 32% low at ss), after three attempts (the isf-tail-closed-form note).
- The dc term of the ISF leaves out the conversion of amplitude to phase by the varactors and the frequency's dependence on the tail current. The estimate's 1/f³ corner (0.3 to 11 kHz) is far below the 200 to 400 kHz measured on the reference paper's p-n oscillator (Section IV), so the flicker figures are a lower bound.
- The comparator and the divider are taken at the tank's mean voltage, not over the cycle.
- The calibrated codes come from model/presets.py, and every figure here moves when the tail banks and tail source change.
- The bench took 130 to 158 CPU seconds a corner in the runs above, against 166 to 175 s in run C4.

## Using the model

`vco_phase_noise(workdir, header, netlist, vdd, mode, cur, tail, band)` in model/isf.py runs one 10 ns transient and the three noise decks without kicks and returns (offsets in Hz, L in dBc/Hz, L by source, CPU seconds), with the sources and flicker above. In run MC1 it took 11.9 s of CPU in tail mode at tt (26.3 s with the 20 ns transient in run B1). It is there for the model's jitter estimate.
