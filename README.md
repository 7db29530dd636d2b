# MONTAIL

MONTAIL is a 3.2 GHz integer-N charge-pump LC PLL on SKY130 that clocks the CK and DQS phases of a DDR4-3200-class PHY. Its oscillator is a complementary p-n class-B LC VCO whose NMOS and PMOS common-source nodes each carry a resonator tuned to 2f0, so that the tail devices do not load the tank at the peaks of the swing. A CML quadrature divide-by-2 gives the 1.6 GHz CK and its 90° phases, and a TSPC divide-by-16 closes the loop to the 100 MHz reference (N = 32). The PLL runs from 1.8 V ±5% over -40 to 105 °C.

```
 ref ──►┌─────┐ up/dn ┌────┐ icp ┌────┐ vctrl ┌──────────────┐ 3.2 GHz ┌─────────┐ I,Q 1.6 GHz ┌──────────┐   ┌──────────┐
        │ PFD ├──────►│ CP ├────►│ LF ├──────►│ p-n class-B  ├────────►│ CML /2  ├────────────►│ CML→CMOS ├─┬►│ gated    ├─► ck0 ck90
 fb ───►└──┬──┘       └─▲──┘     └────┘       │ VCO, 2f0 tail│         │ quadrat.│             └──────────┘ │ │ buffers  ├─► ck180 ck270
   ▲       │ near       │ cp_en, vctrl_hold   └──▲───▲───┬───┘         └─────────┘                          │ └────▲─────┘
   │       ▼            │                band[4:0] tail[2:0] amp_ok                                         │      │ out_en
   │   ┌──────────────────────────────────────────┐  fallback │                                             │      │
   │   │ control logic (SystemVerilog): sequencer,│◄──────────┘                                             │      │
   │   │ band search, tail cal, lock and LOR      ├───────────────────────────────────────────────────────────────┘
   │   │ detectors, registers                     │◄── fb_clk                                              │
   │   └──────────────────────────────────────────┘                                                          │
   └──────────────────────────────── fb_clk 100 MHz ◄── TSPC /16 ◄───────────────────────────────── ck0 (ungated)
```

## Results

Every figure in this section comes from run C5 unless its line names another run. Run C5 is `.ci/run` on a clean clone of commit 230b2de on 2026-12-22 (21:15 UTC), with the stock ngspice 45, an empty HOME and CI=true. It took 24 minutes 51 seconds on 8 cores and 9,766 CPU seconds (162.8 CPU-minutes) in the sign-off run. It ended `SIGNOFF FAIL` on two items off the pending list: model_agreement, which read the step runs' start drift (29.71 / 20.18 / 54.04%), and the pending row of vmid_settle, which was met at every corner. Commit 9603741 mends both, and the loop figures in the table come from its loop bench at each corner (runs LC6T, LC6S and LC6F, `signoff sim` on 2026-12-22). No circuit changed between C5 and those runs. Run C6, `.ci/run` on a clean clone of commit 0fdd820 (22:03 UTC, the same way), gave every figure of the table to the last digit printed, model_agreement included, in 22 minutes 51 seconds and 9,872 CPU seconds (164.5 CPU-minutes) of sign-off, and ended `SIGNOFF OPEN`. Values are tt / ss / ff. Transistor figures are schematic simulations with estimated wire loads (no block is drawn yet). Model figures come from the sampled loop model fitted to that corner's block runs. Phase noise and jitter are estimates from the impulse sensitivity function, the devices' .noise and the model, since ngspice has no periodic noise analysis. Everything not met stands in [signoff/pending](signoff/pending) with its reason.

| row | limit | tt / ss / ff | from |
|---|---|---|---|
| vco_low_tail, vco_high_tail | at most 3.12, at least 3.28 GHz | 2.712–3.506 / 2.587–3.391 / 2.860–3.646 GHz | schematic, vco bench |
| vco_low_fallback, vco_high_fallback | at most 3.12, at least 3.28 GHz | 2.706–3.494 / 2.601–3.386 / 2.836–3.625 GHz | schematic, vco bench |
| vco_overlap_tail, vco_overlap_fallback | at least 20% of a step | 60.9, 59.6 / 44.8, 52.4 / 70.9, 62.3% | schematic, vco bench |
| vco_stress | at most 1.95 V | 1.825 / 1.721 / 1.917 V | schematic, vco bench at the calibrated codes, every device on the tank nodes, both modes |
| vco_stress_drift | at most 1.95 V | 1.907 / 1.931 / 1.914 V | schematic, vco bench, the corner's codes at 1.89 V and -40 °C after the in-lock check |
| vco_tail_gain | at least 0% | 3.92 / 0.61 / 7.65% | schematic, vco bench, calibration rule on the comparator's measured trips |
| vco_tail_peak | codes 1 to 6 | 3 / 2 / 4 | schematic, vco bench |
| vco_preset | 1 | 1 / 1 / 1 | schematic, vco bench against model/presets.py |
| amp_fine_step | at most 0.3% | 0.2726 / 0.2777 / 0.2725% | schematic, amp bench |
| amp_step_error | at most 0.15% | 0.0485 / 0.0506 / 0.0465% | schematic, amp bench |
| isf_tank | at most 1.0 dB | 0.537 / 0.890 / 0.567 dB | schematic and model, isf bench |
| isf_tail | at most 2.0 dB | 2.400 / 3.028 / 2.944 dB, **unmet** | schematic and model, isf bench |
| isf_device | at most 2.0 dB | 1.689 / 1.858 / 1.919 dB | schematic and model, isf bench |
| vco_tail_noise | at least 0 dB | 1.92 / 1.24 / 3.77 dB | estimate, isf bench |
| VCO figure of merit at 1 MHz (no row) | | 186.73 / 185.33 / 189.47 dBc/Hz at 8.21 / 7.09 / 7.98 mW of core power | estimate, isf bench |
| ref_spur | at most -45 dBc | -79.2 / -92.6 / -75.1 dBc | schematic, pfdcp bench |
| static_phase_error (stretch) | within ±20 ps, 20 samples at tt | -20.6 to +7.0 ps over the 20 samples at tt, **one sample outside** (sample 13) | schematic, pfdcp bench |
| gate_pulse | at least 40% | 48.65 / 48.34 / 48.29% | schematic, gate deck |
| quad_skew_nominal | within ±3 ps | -0.009 / -0.039 / +0.001 ps | schematic, quad deck |
| quad_skew | within ±3 ps at 3 sigma, 30 samples at ss | mean minus and plus 3 sigma -2.36 and +2.16 ps | schematic, quad deck |
| quad_range_low, quad_range_high | at most 2.6, at least 3.8 GHz | divides at 2.4 and 4.2 GHz, the tested extremes, at every corner | schematic, quad deck |
| pin_skew, pin_duty | ±5 ps, 49 to 51% at 3 sigma, ss | not printed yet | pending list |
| power_typical | at most 36 mW at tt | 29.26 mW | schematic, whole transistor PLL in lock, outputs enabled and loaded |
| bias_startup | at most 1000 ns | 32.7 / 51.8 / 10.3 ns | schematic, bias deck |
| pd_current | at most 50 uA | 24.67 / 22.35 / 33.50 uA | schematic, pd deck |
| pd_current_hot | at most 50 uA, ff at 105 °C | 108.4 uA, **unmet** | schematic, pd deck |
| vmid_settle | at most 2560 ns | 1746 / 2309 / 1051 ns | schematic, bias deck |
| vmid_settle_cold | at most 2560 ns, ss at -40 °C | 4967 ns, **unmet** | schematic, bias deck |
| lock_typical, lock_corners | at most 50 ps | 36.29 / 7.80 / 25.98 ps | settling run (LC6T, LC6S, LC6F): behavioural oscillator and dividers fitted at each corner, transistor bias, PFD, pump and filter |
| lock_start | at least 300 ps | 500.34 / 500.31 / 500.43 ps | settling run (LC6T, LC6S, LC6F) |
| lock_settled | at most 5 ps | not printed yet | pending list |
| lock_count | 0 cycles | 0 / 0 / 0 | whole transistor loop started in lock, phase steps of each sign (LC6T, LC6S, LC6F) |
| lock_correction | 1 | 1 / 1 / 1 | whole transistor loop started in lock, phase steps of each sign (LC6T, LC6S, LC6F) |
| model_agreement | at most 20% | 2.79 / 1.86 / 0.73% | model against half the difference of the 25-cycle plus and minus transistor runs (LC6T, LC6S, LC6F) |
| bandwidth | 1.4 to 2.8 MHz | 1.578 / 2.367 / 2.075 MHz | model |
| peaking | at most 1.5 dB | 1.05 / 0.70 / 1.21 dB | model |
| bandwidth_window_low, _high, peaking_window | over vmid ± 0.35 V | not printed yet | pending list |
| jitter_tail (and its stretch row at 1.2 ps) | at most 1.5 ps | 0.741 / 1.153 / 0.657 ps | estimate, model with ISF and .noise |
| jitter_fallback | at most 2.5 ps | 0.742 / 1.153 / 0.658 ps | estimate, model with ISF and .noise |
| relock | at most 5 us | 3.83 / 4.25 / 3.14 us | model with the RTL in cocotb |
| relock_band | 0 codes | 0 / 0 / 0 | model with the RTL in cocotb |
| cold_start | at most 100 us | 75.57 / 75.76 / 78.68 us | model with the RTL in cocotb |
| logic_bench, logic_cases | 0 failures, at least 6 cases | 0 failures in 29 cases | RTL in cocotb around the model |
| logic_reset | 0 unknown outputs | 0 | RTL in Icarus |
| flow rows | | not built yet | pending list |
| quad_div_skew (divider configuration) | within ±3 ps at 3 sigma | not drawn yet | pending list |

Notes on the table:
- The calibrated codes (cur, tail) are 6, 3 at tt, 7, 3 at ss and 1, 3 at ff, and calibration never ended in fallback. The vco bench finds them with the logic's rule on trips it measures on the transistor comparator, and checks them against model/presets.py, from which the other benches start (row vco_preset). The vco bench's search bands are 10, 6 and 14 and its final bands 10, 5 and 16, and the loop bench tunes to bands 10, 5 and 16 at 3.2 GHz.
- The comparator's top level is code 97, set from the stress point at 1.89 V (1.827 V of amplitude at the slow process and -40 °C, where the top varactor slice sets it). It trips at 1.794 / 1.783 / 1.840 V at 1.89 V and -40 °C (vco bench). See doc/vco.md and doc/comparator.md.
- At ss calibration ends on the top cur code, because the core reaches its voltage limit at 1.71 V under a top level that follows vdd; the tail mirror sits at its knee at the top codes (pending list, tail_source_headroom). The in-lock check steps cur in a running loop, and a cur step disturbs the mirror for tens of ns (pending list, vco_cur_step).
- KVCO at the final band is 51.4 / 57.1 / 33.2 MHz/V at vmid - 0.35 V, vmid and vmid + 0.35 V at tt (25.4 MHz/V at vmid + 0.35 V at ss), so the varactor droops above vmid. At the lock points the loop bench measures 40.3 / 64.5 / 49.9 MHz/V.
- The pump's current noise still sets most of the jitter, so the two modes read nearly alike although the VCO is 1.2 to 3.8 dB quieter at 1 MHz with the tail resonators.
- pd_current rose from 1.30 / 4.36 / 0.39 uA in run C4, because the comparator's new detector and replica are biased by resistors that pd does not stop (23.2 of the 24.7 uA at tt; amp-pd-current note). The row still holds; the fix belongs with pd_current_hot.
- The settling run at tt ends on the slow tail of the loop's zero (R C1 is 0.88 us), so the last 20 cycles read 36.29 ps while the error still falls; row lock_settled will judge that.
- Jitter and the reference profile are described in doc/model.md, the ISF in doc/isf.md, the comparator in doc/comparator.md and the logic's rules and cases in doc/logic.md.

### The loop

The loop is signed off by the specification's two runs at each corner, because the whole transistor lock from a 500 ps start takes 50 CPU-minutes to 1.6 CPU-hours a corner, depending on the machine. The loop bench first measures the band and KVCO near the lock point, the pump's currents, the filter, vctrl's load and the dividers' delays, and fits the sampled model to them. The settling run then simulates the transistor bias, PFD, pump and filter with a behavioural oscillator and dividers fitted to those measurements, from a 500 ps start. Two whole transistor runs, started in lock at the preset band, codes and vctrl, take a 100 ps phase step of each sign and last 25 reference cycles each. Their first ten cycles give the count and the sign of the correction, and half their difference, which cancels the drift they share, is compared with the model. doc/loop.md has the method and each run's figures.

In runs LC6T, LC6S and LC6F the loop bench took 1,535 / 1,504 / 1,591 CPU seconds (tt / ss / ff), of which the two transistor runs took about 570 to 630 s each. In run C5 the power bench took 473 CPU seconds at tt and the vco bench 570 / 615 / 668 s. These times move with the machine (see the loop-ci-cpu note).

The whole transistor lock from a 500 ps start, `make lock-full CORNER=tt` (run LX2, on a copy of commit 9bd3f1f, with the circuits and tt codes before the tail banks were recentred), started 500.89 ps from lock, was within 50 ps for good from 0.93 us and ended with 44.40 ps over its last 20 cycles (mean 38.55 ps). It took 2,990 CPU seconds and 52 minutes on one thread. It has not been run on the present circuits.

![Lock at tt](doc/plots/lock_tt.png)

![Tuning curves at tt](doc/plots/tuning_tt.png)

![Phase noise by source at tt](doc/plots/phase_noise_tt.png)

The plots are made by `make plots` (model/plot_lock.py, model/plot_tuning.py and model/plot_noise.py) from the last `make lock`, `make sim BENCH=vco` and `make sim BENCH=isf` runs at tt. The committed plots were drawn from run LC6T (lock), from the vco bench of the tt curves run of commit e990423 (tuning, the same circuits and figures as C5's vco bench at tt) and from C5's isf bench at tt (phase noise).

## Set-up

The machine needs ngspice 45, the SKY130 kit (sky130A under `$PDK_ROOT`), Python 3.11, Icarus Verilog 13 and the `signoff` command. `signoff` is the project's sign-off tool. Its last line is the verdict, and only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list. The Python packages, cocotb among them, are pinned in requirements.txt. The plots also need matplotlib, which CI does not install.

```
python3 -m pip install -r requirements.txt     # pinned Python packages
make lock                                      # the loop bench at the typical corner
make sim BENCH=vco CORNER=ss                   # one bench at one corner
make lock-full CORNER=tt                       # the whole transistor lock from a 500 ps start (50 to 100 CPU-minutes)
```

## Tests

```
make check
```

This runs the unit tests of the measurement code and the model (pytest), then `signoff run` whole on each configuration in `signoff/` (signoff/montail.toml and the divider's own signoff/quad_div.toml), then prints `signoff/pending`. It also prints the CPU seconds of the sign-off run. `.ci/run` does the same after installing the Python packages. Run C5 took 24 minutes 51 seconds on 8 cores and 162.8 CPU-minutes of sign-off, within the 45 minutes and 240 CPU-minutes that CI aims at; the loop bench's 25-cycle minus runs add about 14 CPU-minutes to that. The loop bench's three corners take about 40% of it, the vco bench's about 20%. With the longer minus runs the whole sign-off comes to about 177 CPU-minutes, so a 2-core machine would take roughly 90 minutes of wall time at C5's speed, inside CI's 120 minutes. On the morning of 2026-12-22 the same benches ran about twice as slowly, and at that speed a 2-core machine would not finish in 120 minutes (see the loop-ci-cpu note).

## Files

| folder | contents |
|---|---|
| spice/ | one subcircuit a file: leaf blocks of kit devices, the VCO assembly `vco.spice`, the coil models and the top `montail.spice` |
| rtl/ | the control logic in SystemVerilog, one module a file, top `montail_ctrl.sv` |
| benches/ | ngspice decks of the blocks, and the behavioural oscillator and dividers of the loop's settling run |
| model/ | the command benches (`vco_bench`, `isf_bench`, `amp_bench`, `pfdcp`, `model_bench`, `loop`, `logic_bench`, `reset_bench`), the sampled loop model (`pll.py`), its block measurements (`blocks.py`), the ISF (`isf.py`), the logic's view of the analog top (`plant.py`), the calibrated presets and the waveform measurements |
| signoff/ | the sign-off configurations, their locked limits and the pending list |
| tests/ | pytest tests, the cocotb bench and the reset test of the logic (tests/logic/), with their inputs in tests/cases/ |
| doc/ | design review, block notes (vco, comparator, isf, pfdcp, blocks, model, loop, logic), and design failures in doc/notes/ |
