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

Every figure in this section comes from run C4 unless its line names another run. Run C4 is `.ci/run` on a clean clone of commit 1d89274 on 2026-12-22 (15:18 UTC), with the stock ngspice 45, an empty HOME and CI=true. It took 21 minutes 39 seconds on 8 cores and 7,666 CPU seconds (127.8 CPU-minutes) in all, 7,656 of them in the sign-off run, and ended `SIGNOFF OPEN`: everything that failed is on the pending list. One more simulation (run LX2 below) ran on the machine at the same time. Run C3, the same on commit 9bd3f1f an hour earlier, took 15 minutes 55 seconds and 100.6 CPU-minutes; its figures differ from C4's only at ss in the benches that take the ss tail code, which changed from 3 to 0 between them. Values are tt / ss / ff. Transistor figures are schematic simulations with estimated wire loads (no block is drawn yet). Model figures come from the sampled loop model fitted to that corner's block runs. Phase noise and jitter are estimates from the impulse sensitivity function, the devices' .noise and the model, since ngspice has no periodic noise analysis. Everything not met stands in [signoff/pending](signoff/pending) with its reason.

| row | limit | tt / ss / ff | from |
|---|---|---|---|
| vco_low_tail, vco_high_tail | at most 3.12, at least 3.28 GHz | 2.714–3.466 / 2.588–3.378 / 2.857–3.591 GHz | schematic, vco bench |
| vco_low_fallback, vco_high_fallback | at most 3.12, at least 3.28 GHz | 2.705–3.485 / 2.601–3.384 / 2.834–3.613 GHz | schematic, vco bench |
| vco_overlap_tail, vco_overlap_fallback | at least 20% of a step | 50.4, 40.7 / 38.3, 41.9 / 93.2, 60.0% | schematic, vco bench |
| vco_stress | at most 1.95 V | 1.884 / 1.797 / 1.918 V | schematic, vco bench at the calibrated codes |
| vco_tail_gain | at least 0% | 3.84 / 0.33 / 7.98% | schematic, vco bench, calibration rule on the comparator's levels |
| isf_tank | at most 1.0 dB | 0.648 / 0.767 / 0.610 dB | schematic and model, isf bench |
| isf_tail | at most 2.0 dB | 2.431 / 3.623 / 1.806 dB, **unmet at tt and ss** | schematic and model, isf bench |
| isf_device | at most 2.0 dB | 1.449 / 1.869 / 1.233 dB | schematic and model, isf bench |
| vco_tail_noise | at least 0 dB | 2.90 / 1.36 / 4.27 dB | estimate, isf bench |
| ref_spur | at most -45 dBc | -79.9 / -93.2 / -76.3 dBc | schematic, pfdcp bench |
| static_phase_error (stretch) | within ±20 ps, 20 samples at tt | -20.6 to +7.0 ps over the 20 samples at tt, **one sample outside** (sample 13); -7.4 / -11.5 / +2.9 ps without mismatch | schematic, pfdcp bench |
| gate_pulse | at least 40% | 48.65 / 48.34 / 48.29% | schematic, gate deck |
| quad_skew_nominal | within ±3 ps | -0.009 / -0.039 / +0.001 ps | schematic, quad deck |
| quad_skew | within ±3 ps at 3 sigma, 30 samples at ss | mean minus and plus 3 sigma -2.36 and +2.16 ps | schematic, quad deck |
| quad_range_low, quad_range_high | at most 2.6, at least 3.8 GHz | divides at 2.4 and 4.2 GHz, the tested extremes, at every corner | schematic, quad deck |
| power_typical | at most 36 mW at tt | 29.15 mW | schematic, whole transistor PLL in lock, outputs enabled and loaded |
| bias_startup | at most 1000 ns | 32.7 / 51.8 / 10.3 ns | schematic, bias deck |
| pd_current | at most 50 uA | 1.30 / 4.36 / 0.39 uA | schematic, pd deck |
| lock_typical, lock_corners | at most 50 ps | 39.25 / 10.92 / 22.24 ps | settling run: behavioural oscillator and dividers fitted at each corner, transistor bias, PFD, pump and filter |
| lock_start | at least 300 ps | 500.32 / 500.30 / 500.43 ps | settling run |
| lock_count | 0 cycles | 0 / 0 / 0 | whole transistor loop started in lock, phase steps of each sign |
| lock_correction | 1 | 1 / 1 / 1 | whole transistor loop started in lock, phase steps of each sign |
| model_agreement | at most 20% | 17.07 / 5.25 / 19.50% | model against the 25-cycle transistor step run |
| bandwidth | 1.4 to 2.8 MHz | 1.483 / 2.053 / 2.070 MHz | model |
| peaking | at most 1.5 dB | 1.10 / 0.75 / 1.27 dB | model |
| jitter_tail (and its stretch row at 1.2 ps) | at most 1.5 ps | 0.727 / 1.068 / 0.652 ps | estimate, model with ISF and .noise |
| jitter_fallback | at most 2.5 ps | 0.728 / 1.068 / 0.653 ps | estimate, model with ISF and .noise |
| relock | at most 5 us | 3.88 / 4.44 / 3.41 us | model with the RTL in cocotb |
| relock_band | 0 codes | 0 / 0 / 0 | model with the RTL in cocotb |
| cold_start | at most 100 us | 74.99 / 73.43 / 75.36 us | model with the RTL in cocotb |
| logic_bench, logic_cases | 0 failures, at least 6 cases | 0 failures in 19 cases | RTL in cocotb around the model |
| logic_reset | 0 unknown outputs | 0 | RTL in Icarus |
| flow rows | | not built yet | pending list |
| quad_div_skew (divider configuration) | within ±3 ps at 3 sigma | not drawn yet | pending list |

Notes on the table:
- The calibrated codes (cur, tail) are 7, 3 at tt, 7, 0 at ss and 2, 3 at ff, and calibration never ended in fallback. The benches that start from the calibrated codes take them from model/presets.py. The final bands are 10, 5 and 14 in the vco bench, and the loop tunes to bands 9, 5 and 14 at 3.2 GHz.
- KVCO at the final band is 45.4 / 51.9 / 31.9 MHz/V at vmid - 0.35 V, vmid and vmid + 0.35 V at tt (24.0 MHz/V at vmid + 0.35 V at ss), so the varactor droops above vmid. At the lock points the loop bench measures 39.2 / 57.2 / 50.4 MHz/V.
- The pump's current noise sets most of the jitter (0.71 / 1.05 / 0.64 ps), against 0.03 to 0.06 ps from the VCO, so the two modes read nearly alike although the VCO is 1.4 to 4.3 dB quieter at 1 MHz with the tail resonators.
- The settling run at tt ends on the slow tail of the loop's zero (R C1 is 0.88 us): it overshoots to +57 ps at 0.64 us and falls to +30 ps at 1.2 us, so the last 20 cycles read 39.25 ps.
- The comparator's bench (`amp`) and its threshold-settling deck (`amp_settle`) are in the configuration but judge no row, so `signoff run` does not run them. Their figures come from `make sim BENCH=amp` at each corner and are in doc/comparator.md.
- Jitter and the reference profile are described in doc/model.md, the ISF in doc/isf.md.

### The loop

The loop is signed off by the specification's two runs at each corner, because the whole transistor lock from a 500 ps start takes 50 CPU-minutes to 1.6 CPU-hours a corner, depending on the machine. The loop bench first measures the band and KVCO near the lock point, the pump's currents, the filter, vctrl's load and the dividers' delays, and fits the sampled model to them. The settling run then simulates the transistor bias, PFD, pump and filter with a behavioural oscillator and dividers fitted to those measurements, from a 500 ps start. Two whole transistor runs, started in lock at the preset band, codes and vctrl, take a 100 ps phase step of each sign: the plus run lasts 25 reference cycles and the minus run ten. They give the count and the sign of the correction, and the plus run is compared with the model. doc/loop.md has the method and each run's figures.

In run C4 the loop bench took 1,404 / 1,396 / 1,493 CPU seconds (tt / ss / ff), of which the 25-cycle transistor run took 642 / 661 / 667 s and the ten-cycle run 351 / 329 / 379 s. The power bench took 497 CPU seconds at tt. In C3 the same benches took about 25% less (1,050 CPU seconds for the loop bench at tt), so these times move with the machine (see the loop-ci-cpu note). The settling runs settled within 50 ps in 0.83 / 0.21 / 0.65 us.

The whole transistor lock from a 500 ps start, `make lock-full CORNER=tt` (run LX2, on a copy of commit 9bd3f1f with the same circuits and tt codes), started 500.89 ps from lock, was within 50 ps for good from 0.93 us and ended with 44.40 ps over its last 20 cycles (mean 38.55 ps). It took 2,990 CPU seconds and 52 minutes on one thread. The settling run at tt gives 39.25 ps on the same measure (details in doc/loop.md).

![Lock at tt](doc/plots/lock_tt.png)

![Tuning curves at tt](doc/plots/tuning_tt.png)

![Phase noise by source at tt](doc/plots/phase_noise_tt.png)

The plots are made by `make plots` (model/plot_lock.py, model/plot_tuning.py and model/plot_noise.py) from the last `make lock`, `make sim BENCH=vco` and `make sim BENCH=isf` runs at tt. The committed plots were drawn from runs T1 and T2, which are `signoff sim` of the vco, isf, model, amp, quad and pfdcp benches (T1) and of the loop and power benches (T2) at tt on copies of the tree on 2026-12-22, with the circuits, benches and tt codes of commit 1d89274. T2's loop and power figures are those of C4 at tt to the last digit printed.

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

This runs the unit tests of the measurement code and the model (pytest), then `signoff run` whole on each configuration in `signoff/` (signoff/montail.toml and the divider's own signoff/quad_div.toml), then prints `signoff/pending`. It also prints the CPU seconds of the sign-off run. `.ci/run` does the same after installing the Python packages. Run C4 took 21 minutes 39 seconds on 8 cores and 127.8 CPU-minutes in all, and run C3 15 minutes 55 seconds and 100.6 CPU-minutes, within the 45 minutes and 240 CPU-minutes that CI aims at. The loop bench's three corners take about half of it (52% in C3, 56% in C4). On a 2-core machine the same work would take roughly 50 to 65 minutes of wall time at C3's or C4's speed, inside CI's 120 minutes; on the morning of 2026-12-22 the same benches ran about twice as slowly (see the loop-ci-cpu note).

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
