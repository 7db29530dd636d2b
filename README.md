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

Every figure in this section comes from run C8 unless its line names another run. Run C8 is `.ci/run` on a clean clone of commit aba6eba on 2026-12-23 (01:40 UTC), with the stock ngspice 45, an empty HOME and CI=true. It took 24 minutes 8 seconds on 8 cores and 10,484 CPU seconds (174.7 CPU-minutes) in the sign-off run. It ended `SIGNOFF FAIL` on one item off the pending list: the pd bench at ff and 105 °C printed every figure but stopped on an operating-point error in the varactor model, which commit 0af4171 mends (pd-varactor-cosh note); the pd_current_hot figure below comes from `signoff sim` of the pd bench after that fix, which gave C8's figures at the other corners to the digit. Run C9, `.ci/run` on a clean clone of commit 2a84d86 (02:57 UTC, the same way), gave every figure of the table to the last digit printed, pd_current_hot included (41.64 uA), in 22 minutes 59 seconds and 10,197 CPU seconds (170.0 CPU-minutes) of sign-off, and ended `SIGNOFF OPEN`. Values are tt / ss / ff. Transistor figures are schematic simulations with estimated wire loads (no block is drawn yet). Model figures come from the sampled loop model fitted to that corner's block runs. Phase noise and jitter are estimates from the impulse sensitivity function, the devices' .noise and the model, since ngspice has no periodic noise analysis. Everything not met stands in [signoff/pending](signoff/pending) with its reason.

| row | limit | tt / ss / ff | from |
|---|---|---|---|
| vco_low_tail, vco_high_tail | at most 3.12, at least 3.28 GHz | 2.711–3.510 / 2.587–3.397 / 2.859–3.648 GHz | schematic, vco bench |
| vco_low_fallback, vco_high_fallback | at most 3.12, at least 3.28 GHz | 2.706–3.498 / 2.601–3.393 / 2.836–3.626 GHz | schematic, vco bench |
| vco_overlap_tail, vco_overlap_fallback | at least 20% of a step | 96.6, 95.2 / 62.9, 63.0 / 131.9, 133.0% | schematic, vco bench (a lower bound where a pair comes from the bank fit) |
| vco_stress | at most 1.95 V | 1.825 / 1.721 / 1.917 V | schematic, vco bench at the calibrated codes, every device on the tank nodes, both modes |
| vco_stress_drift | at most 1.95 V | 1.906 / 1.927 / 1.910 V | schematic, vco bench, the corner's codes at 1.89 V and -40 °C after the in-lock check |
| vco_tail_gain | at least 0% | 3.86 / 0.52 / 7.59% | schematic, vco bench, calibration rule on the comparator's measured trips |
| vco_tail_peak | codes 1 to 6 | 3 / 2 / 4 | schematic, vco bench |
| vco_preset | 1 | 1 / 1 / 1 | schematic, vco bench against model/presets.py |
| amp_fine_step | at most 0.3% | 0.2726 / 0.2777 / 0.2726% | schematic, amp bench |
| amp_step_error | at most 0.15% | 0.0485 / 0.0506 / 0.0462% | schematic, amp bench |
| isf_tank | at most 1.0 dB | 0.559 / 0.808 / 0.589 dB | schematic and model, isf bench |
| isf_tail | at most 2.0 dB | 2.661 / 3.272 / 2.996 dB, **unmet** | schematic and model, isf bench |
| isf_device | at most 2.0 dB | 1.694 / 1.698 / 1.967 dB | schematic and model, isf bench |
| vco_tail_noise | at least 0 dB | 1.92 / 1.24 / 3.80 dB | estimate, isf bench |
| VCO figure of merit at 1 MHz (no row) | | 186.73 / 185.29 / 189.44 dBc/Hz at 8.23 / 7.10 / 8.00 mW of core power | estimate, isf bench |
| ref_spur | at most -45 dBc | -106.8 / -105.3 / -109.2 dBc | schematic, pfdcp bench, 100 MHz line at the fitted zero-charge offset |
| static_phase_error (stretch) | within ±20 ps, 20 samples at tt | -27.2 to +2.9 ps over the 20 samples at tt, **three samples outside** | schematic, pfdcp bench |
| gate_pulse | at least 40% | 49.91 / 49.37 / 49.80% | schematic, gate deck |
| quad_skew_nominal | within ±3 ps | -0.009 / -0.038 / -0.001 ps | schematic, quad deck |
| quad_skew | within ±3 ps at 3 sigma, 30 samples at ss | mean minus and plus 3 sigma -2.77 and +2.52 ps | schematic, quad deck |
| quad_range_low, quad_range_high | at most 2.6, at least 3.8 GHz | divides at 2.4 and 4.2 GHz, the tested extremes, at every corner | schematic, quad deck |
| pin_skew | within ±5 ps at 3 sigma, 30 samples at ss | -3.32 and +2.96 ps | schematic, quad deck at the gated pins |
| pin_duty | 49 to 51% at 3 sigma, 30 samples at ss | 49.15 and 50.65% (worst of the four pins) | schematic, quad deck at the gated pins |
| power_typical | at most 36 mW at tt | 30.72 mW, by block below | schematic, whole transistor PLL in lock, outputs enabled and loaded, a supply meter on each block |
| bias_startup | at most 1000 ns | 32.8 / 51.9 / 10.3 ns | schematic, bias deck |
| pd_current | at most 50 uA | 0.080 / 0.885 / 0.014 uA | schematic, pd deck |
| pd_current_hot | at most 50 uA, ff at 105 °C | 41.64 uA | schematic, pd deck (run C9) |
| vmid_settle | at most 2560 ns | 1513 / 2172 / 1052 ns | schematic, bias deck, vctrl against the divider's vmid from both ends of the window |
| vmid_settle_cold | at most 2560 ns, ss at -40 °C | 1515 ns | schematic, bias deck |
| lock_typical, lock_corners | at most 50 ps | 0.35 / 9.37 / 1.14 ps | settling run of 3.6 us: behavioural oscillator and dividers fitted at each corner, transistor bias, PFD, pump and filter |
| lock_start | at least 300 ps | 500.34 / 500.31 / 500.45 ps | settling run |
| lock_settled | at most 5 ps | 0.45 / 0.53 / 0.37 ps | settling run, change of the mean over the last 40 cycles (static error -0.18 / -9.02 / -1.09 ps) |
| lock_count | 0 cycles | 0 / 0 / 0 | whole transistor loop started in lock, phase steps of each sign |
| lock_correction | 1 | 1 / 1 / 1 | whole transistor loop started in lock, phase steps of each sign |
| model_agreement | at most 20% | 5.10 / 1.28 / 3.15% | model against half the difference of the 25-cycle plus and minus transistor runs |
| bandwidth | 1.4 to 2.8 MHz | 2.004 / 2.412 / 1.899 MHz | model at the lock point |
| peaking | at most 1.5 dB | 0.80 / 0.65 / 1.23 dB | model at the lock point |
| bandwidth_window_low | at least 1.4 MHz over vmid ± 0.35 V | 1.533 / 1.049 / 1.774 MHz, **unmet at ss** | model, KVCO and vctrl's load measured at five points |
| bandwidth_window_high | at most 2.8 MHz over vmid ± 0.35 V | 2.439 / 2.471 / 2.375 MHz | model, as above |
| peaking_window | at most 1.5 dB over vmid ± 0.35 V | 0.96 / 0.91 / 1.31 dB | model, as above |
| jitter_tail (and its stretch row at 1.2 ps) | at most 1.5 ps | 0.784 / 1.149 / 0.627 ps | estimate, model with ISF and .noise |
| jitter_fallback | at most 2.5 ps | 0.784 / 1.150 / 0.629 ps | estimate, model with ISF and .noise |
| relock | at most 5 us | 3.35 / 3.18 / 3.20 us | model with the RTL in cocotb, worst of 32 return phases and five returns with fb 0.5 to 4 ns late |
| relock_band | 0 codes | 0 / 0 / 0 | model with the RTL in cocotb |
| cold_start | at most 100 us | 78.97 / 74.99 / 79.23 us | model with the RTL in cocotb |
| logic_bench, logic_cases | 0 failures, at least 6 cases | 0 failures in 29 cases | RTL in cocotb around the model |
| logic_reset | 0 unknown outputs | 0 | RTL in Icarus |
| flow rows | | not built yet | pending list |
| quad_div_skew (divider configuration) | within ±3 ps at 3 sigma | not drawn yet | pending list |

Power at tt by block (power bench, run C8, each block on its own supply meter; the parts sum to the total):

| block | mW |
|---|---|
| bias | 0.43 |
| VCO | 8.19 |
| comparator | 0.18 |
| CML quadrature divider | 3.77 |
| four converters | 12.40 |
| TSPC divider and three tspc_load | 0.30 |
| PFD | 0.24 |
| charge pump | 0.87 |
| four gated buffers | 4.34 |
| total | 30.72 |

Notes on the table:
- The calibrated codes (cur, tail) are 6, 3 at tt, 7, 3 at ss and 1, 3 at ff, and calibration never ended in fallback. The vco bench finds them with the logic's rule on trips it measures on the transistor comparator, and checks them against model/presets.py, from which the other benches start (row vco_preset). The vco bench's search bands are 10, 6 and 14 and its final bands 10, 5 and 15, and the loop bench tunes to the same final bands at 3.2 GHz.
- The comparator's top level is code 97, set from the stress point at 1.89 V (1.827 V of amplitude at the slow process and -40 °C). See doc/vco.md and doc/comparator.md.
- The varactor has a fourth slice on a tap at 0.77 vdd. KVCO is 46.2 / 61.9 / 43.8 MHz/V at vmid - 0.35 V, vmid and vmid + 0.35 V at tt, and 56.6 / 64.9 / 35.2 MHz/V at ss, where the top of the window still droops (pending list, bandwidth_window_low and vco_kvco). C1 grew from 20 to 25 pF so that the peaking at the low-KVCO end of the window holds at ff (loop-lock-window note).
- At ss calibration ends on the top cur code, and the tail mirror sits at its knee at the top codes (pending list, tail_source_headroom). A cur step in lock disturbs the mirror for tens of ns (pending list, vco_cur_step).
- The PFD is held in reset while cp_en is low and released on the reference's falling edge. Relock from a return about half a period off takes about 3 us, because the pull-in is limited by the pump window's headroom; no return slips a cycle (model-relock-return-phase note).
- quad_skew holds with about 0.2 ps to spare at ss. A second draw of 30 samples gave -2.76 and +2.87 ps (conv-skew-second-draw note). The converters keep the current that this needs, 12.4 mW at tt.
- pd clamps the tank to vss. At ff and 105 °C the largest shares of the 41.64 uA are the lvt tail mirror's leakage (15.5 uA), the PFD (8.5 uA), the converters (7.2 uA) and the gated buffers (6.6 uA); doc/blocks.md has the table.
- The pump's current noise still sets most of the jitter, so the two modes read nearly alike although the VCO is 1.2 to 3.8 dB quieter at 1 MHz with the tail resonators.
- Jitter and the reference profile are described in doc/model.md, the ISF in doc/isf.md, the comparator in doc/comparator.md and the logic's rules and cases in doc/logic.md.

### The loop

The loop is signed off by the specification's two runs at each corner, because the whole transistor lock from a 500 ps start takes 50 CPU-minutes to 1.6 CPU-hours a corner, depending on the machine. The loop bench first measures the band and KVCO near the lock point, the pump's currents, the filter, vctrl's load and the dividers' delays, and fits the sampled model to them. The settling run then simulates the transistor bias, PFD, pump and filter with a behavioural oscillator and dividers fitted to those measurements, from a 500 ps start, for 3.6 us after the pump is enabled, and its last 20 cycles are judged. Two whole transistor runs, started in lock at the preset band, codes and vctrl, take a 100 ps phase step of each sign and last 25 reference cycles each. Their first ten cycles give the count and the sign of the correction, and half their difference, which cancels the drift they share, is compared with the model. doc/loop.md has the method and each run's figures.

In run C8 the loop bench took 1,618 / 1,482 / 1,681 CPU seconds (tt / ss / ff), of which the settling run took 307 to 324 s and the two transistor runs 491 to 591 s each. The model bench took 290 / 251 / 307 s, the vco bench 573 / 613 / 587 s and the power bench 383 s at tt. These times move with the machine (see the loop-ci-cpu note).

The whole transistor lock from a 500 ps start, `make lock-full CORNER=tt` (run LX2, on a copy of commit 9bd3f1f, with the circuits and tt codes before the tail banks were recentred), started 500.89 ps from lock, was within 50 ps for good from 0.93 us and ended with 44.40 ps over its last 20 cycles (mean 38.55 ps). It took 2,990 CPU seconds and 52 minutes on one thread. It has not been run on the present circuits.

![Lock at tt](doc/plots/lock_tt.png)

![Tuning curves at tt](doc/plots/tuning_tt.png)

![Phase noise by source at tt](doc/plots/phase_noise_tt.png)

The plots are made by `make plots` (model/plot_lock.py, model/plot_tuning.py and model/plot_noise.py) from the last `make lock`, `make sim BENCH=vco` and `make sim BENCH=isf` runs at tt. The committed plots were drawn with the same commands from run C8's loop, vco and isf benches at tt.

## Set-up

The machine needs ngspice 45, Magic (for the drawn divider), the SKY130 kit (sky130A under `$PDK_ROOT`), Python 3.11, Icarus Verilog 13 and the `signoff` command. `signoff` is the project's sign-off tool. Its last line is the verdict, and only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list. The Python packages, cocotb among them, are pinned in requirements.txt. The plots also need matplotlib, which CI does not install, and the layout picture the klayout Python module.

```
python3 -m pip install -r requirements.txt     # pinned Python packages
make lock                                      # the loop bench at the typical corner
make sim BENCH=vco CORNER=ss                   # one bench at one corner
make lock-full CORNER=tt                       # the whole transistor lock from a 500 ps start (50 to 100 CPU-minutes)
make layout                                    # the divider's layout, build/layout/quad_div.gds
make quaddiv-range                             # the drawn divider's input range, extracted and schematic
```

## Tests

```
make check
```

This runs the unit tests of the measurement code and the model (pytest), draws the divider's layout with Magic (`make layout`), then `signoff run` whole on each configuration in `signoff/` (signoff/montail.toml and the divider's own signoff/quad_div.toml), then prints `signoff/pending`. It also prints the CPU seconds of the sign-off run. `.ci/run` does the same after installing the Python packages. Run C8 took 24 minutes 8 seconds on 8 cores and 174.7 CPU-minutes of sign-off, within the 45 minutes and 240 CPU-minutes that CI aims at. The loop bench's three corners take about 46% of it, the vco bench's about 17%. A 2-core machine would take roughly 90 minutes of wall time at C8's speed, inside CI's 120 minutes. On the morning of 2026-12-22 the same benches ran about twice as slowly, and at that speed a 2-core machine would not finish in 120 minutes (see the loop-ci-cpu note).

## Files

| folder | contents |
|---|---|
| layout/ | the Magic script of the drawn CML quadrature divider and the script that draws its picture |
| spice/ | one subcircuit a file: leaf blocks of kit devices, the VCO assembly `vco.spice`, the coil models and the top `montail.spice` |
| rtl/ | the control logic in SystemVerilog, one module a file, top `montail_ctrl.sv` |
| benches/ | ngspice decks of the blocks, and the behavioural oscillator and dividers of the loop's settling run |
| model/ | the command benches (`vco_bench`, `isf_bench`, `amp_bench`, `pfdcp`, `model_bench`, `loop`, `power_bench`, `logic_bench`, `reset_bench`), the bias deck's vmid measure (`vmid.py`), the sampled loop model (`pll.py`), its block measurements (`blocks.py`), the ISF (`isf.py`), the logic's view of the analog top (`plant.py`), the calibrated presets and the waveform measurements |
| signoff/ | the sign-off configurations, their locked limits and the pending list |
| tests/ | pytest tests, the cocotb bench and the reset test of the logic (tests/logic/), with their inputs in tests/cases/, and the planted faults in tests/faults/ |
| doc/ | design review, block notes (vco, comparator, isf, pfdcp, blocks, model, loop, logic, quad_div), and design failures in doc/notes/ |
