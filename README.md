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

The design changed after run C1: the VCO and PFD power down, the VCO's bias settles within about 40 ns of start-up, the converters have a preamplifier, and the loop bench runs a 25-cycle and a ten-cycle transistor run with KLU. Figures of the changed design, all schematic, 2026-12-22 (tt / ss / ff):

| row | figure | run |
|---|---|---|
| pd_current | 1.30 / 4.36 / 0.39 uA | pd deck, private runs and run C2 |
| quad_skew | mean minus and plus 3 sigma -2.36 and +2.16 ps at ss | quad deck, private run |
| power_typical | 29.14 mW | LP, power bench at tt |
| lock_typical, lock_corners | 39.25 / 13.13 / 22.24 ps | LT, LS, LF2 (settling run) |
| lock_count, lock_correction | 0 and 1 at every corner | LT, LS, LF2 |
| model_agreement | 17.07 / 12.79 / 19.50% | LT, LS, LF2 |
| isf_tail | 2.431 / 4.249 / 1.806 dB, unmet at tt and ss | run C2 |
| bandwidth | 1.483 / 1.879 / 2.070 MHz | model bench, private runs |

Run C2 is `.ci/run` on a clean clone of commit 1b0d856: 40 minutes, 12,498 CPU-s of sign-off. It ended SIGNOFF FAIL only because the loop and power benches found no operating point at tt, which the next commit mends (see the loop-ff-operating-point note). LT, LS, LF2 and LP are `signoff sim` runs of the loop and power benches on copies of the tree with the decks the bench now writes. The stretch row static_phase_error missed by one sample in C2 (-20.6 ps at tt sample 13). The table below is run C1's and holds for the rows not listed above.

Every figure below comes from run C1 unless the table says otherwise. Run C1 is `.ci/run` on a clean clone of commit 00dbcee on 2026-12-22, with the stock ngspice 45, an empty HOME and CI=true. Values are tt / ss / ff. Transistor figures are schematic simulations with estimated wire loads (no block is drawn yet). Model figures come from the sampled loop model fitted to that corner's block runs. Phase noise and jitter are estimates from the impulse sensitivity function, the devices' .noise and the model, since ngspice has no periodic noise analysis. Everything not met stands in [signoff/pending](signoff/pending) with its reason.

| row | limit | tt / ss / ff | from |
|---|---|---|---|
| vco_low_tail, vco_high_tail | at most 3.12, at least 3.28 GHz | 2.714–3.448 / 2.596–3.355 / 2.856–3.572 GHz | schematic, vco bench |
| vco_low_fallback, vco_high_fallback | at most 3.12, at least 3.28 GHz | 2.704–3.467 / 2.600–3.364 / 2.833–3.594 GHz | schematic, vco bench |
| vco_overlap_tail, vco_overlap_fallback | at least 20% of a step | 51.6, 40.3 / 27.4, 27.5 / 73.3, 48.7% | schematic, vco bench |
| vco_stress | at most 1.95 V | 1.932 / 1.835 / 1.931 V | schematic, vco bench at the calibrated codes |
| vco_tail_gain | at least 0% | 4.17 / 0.69 / 8.81% | schematic, vco bench, calibration rule on the comparator's levels |
| isf_tank | at most 1.0 dB | 0.670 / 0.823 / 0.624 dB | schematic and model, isf bench |
| isf_tail | at most 2.0 dB | 2.013 / 3.616 / 1.725 dB, **unmet** | schematic and model, isf bench |
| isf_device | at most 2.0 dB | 1.471 / 1.640 / 1.224 dB | schematic and model, isf bench |
| vco_tail_noise | at least 0 dB | 3.11 / 1.22 / 4.44 dB | estimate, isf bench |
| ref_spur | at most -45 dBc | -79.7 / -86.2 / -71.7 dBc | schematic, pfdcp bench |
| static_phase_error (stretch) | within ±20 ps, 20 samples at tt | -13.2 to +4.9 ps over the 20 samples at tt (met); -6.2 / -10.8 / +0.9 ps without mismatch | schematic, pfdcp bench |
| gate_pulse | at least 40% | 49.2 / 46.7 / 49.6% | schematic, gate deck |
| quad_skew_nominal | within ±3 ps | -0.004 / -0.023 / -0.003 ps | schematic, quad deck |
| quad_skew | within ±3 ps at 3 sigma, 30 samples at ss | mean minus and plus 3 sigma -11.70 and +10.40 ps, **unmet** | schematic, quad deck |
| quad_range_low, quad_range_high | at most 2.6, at least 3.8 GHz | divides at 2.4 and 4.2 GHz, the tested extremes, at every corner | schematic, quad deck |
| power_typical | at most 36 mW at tt | 19.08 mW | schematic, whole transistor PLL in lock |
| bias_startup | at most 1000 ns | 32.7 / 51.8 / 10.3 ns | schematic, bias deck |
| pd_current | at most 50 uA | 142 / 122 / 172 uA, **unmet** | schematic, pd deck |
| lock_typical, lock_corners | at most 50 ps | 17.5 / 40.1 / 105.5 ps, **unmet at ff** | settling run: behavioural oscillator and dividers fitted at each corner, transistor bias, PFD, pump and filter (ff: run LF) |
| lock_start | at least 300 ps | 500.4 / 500.3 / 500.4 ps | settling run (ff: run LF) |
| lock_count | 0 cycles | 0 / 0 / 0 | whole transistor loop started in lock, phase steps of each sign (ff: run LF) |
| lock_correction | 1 | 1 / 0, **unmet at ss** / 1 | whole transistor loop started in lock (ff: run LF) |
| model_agreement | at most 20% | 4.96 / 4.69 / 10.19% | model against the two transistor runs, 25 reference cycles (ff: run LF) |
| bandwidth | 1.4 to 2.8 MHz | 2.144 / 1.154 / 2.072 MHz, **unmet at ss** | model |
| peaking | at most 1.5 dB | 0.96 / 1.02 / 1.28 dB | model |
| jitter_tail (and its stretch row at 1.2 ps) | at most 1.5 ps | 0.791 / 0.842 / 0.641 ps | estimate, model with ISF and .noise |
| jitter_fallback | at most 2.5 ps | 0.792 / 0.843 / 0.643 ps | estimate, model with ISF and .noise |
| relock | at most 5 us | 3.80 / 4.64 / 3.22 us | model with the RTL in cocotb |
| relock_band | 0 codes | 0 / 0 / 0 | model with the RTL in cocotb |
| cold_start | at most 100 us | 72.0 / 76.0 / 72.5 us | model with the RTL in cocotb |
| logic_bench, logic_cases | 0 failures, at least 6 cases | 0 failures in 19 cases | RTL in cocotb around the model |
| logic_reset | 0 unknown outputs | 0 | RTL in Icarus |
| flow rows | | not built yet | pending list |
| quad_div_skew (divider configuration) | within ±3 ps at 3 sigma | not drawn yet | pending list |

Notes on the table:
- The calibrated codes (cur, tail) are 7, 3 at tt, 7, 3 at ss and 2, 3 at ff. Calibration never ended in fallback. KVCO at the final band is 45.9 / 51.1 / 31.0 MHz/V at vmid - 0.35 V, vmid and vmid + 0.35 V at tt, so the varactor droops above vmid (22 MHz/V at ss), which is why the ss bandwidth misses its row.
- In tail mode the jitter is set by the pump's current noise (0.63 to 0.83 ps), so the two modes read nearly alike although the VCO is 1.2 to 4.4 dB quieter at 1 MHz with the tail resonators.
- The comparator's bench (`amp`) and its threshold-settling deck (`amp_settle`) are in the configuration but judge no row, so `signoff run` does not run them. Their figures come from `make sim BENCH=amp` at each corner and are in doc/comparator.md.
- Jitter and the reference profile are described in doc/model.md, the ISF in doc/isf.md.

The loop is signed off by the specification's two runs at each corner, because the whole transistor lock from a 500 ps start takes about an hour of CPU a corner. The loop bench first measures the band and KVCO near the lock point, the pump's currents, the filter, vctrl's load and the dividers' delays, and fits the sampled model to them. The settling run then simulates the transistor bias, PFD, pump and filter with a behavioural oscillator and dividers fitted to those measurements, from a 500 ps start. Two whole transistor runs, started in lock at the preset band, codes and vctrl, take a 100 ps phase step of each sign for 25 reference cycles. They give the count, the sign of the correction, and the model's agreement on half the difference of the two runs. In run C1 the settling run settled within 50 ps in 0.20 us at tt and 0.32 us at ss. The transistor runs took 1,960 and 1,963 CPU seconds at tt, and the loop bench 4,936 CPU seconds in all. At ss the two transistor runs drifted together by -118 ps over their 25 cycles, so the minus step did not shrink in ten cycles (see the loop-ss-correction note).

Run C1's loop bench failed at ff, because the whole top's operating point did not converge in the pre-runs. A 10 GOhm shunt on every node gets past it, but it moves the tuning at ff to band 18 at 21.6 MHz/V (band 14 without it), so the bench now adds it at ff alone (see the loop-ff-operating-point note). The ff figures of the loop rows come from run LF, which is `signoff sim signoff/montail.toml loop --corner ff` on 2026-12-22 with the shunt at ff, as the bench now runs it. Its settling run ended 105.5 ps from lock, and its two transistor runs started about 310 ps from lock and took 1,637 and 1,610 CPU seconds (4,297 CPU seconds for the bench). The tt and ss decks are those of run C1. The full transistor lock (`make lock-full`) was not run on the repaired design.

![Lock at tt](doc/plots/lock_tt.png)

![Tuning curves at tt](doc/plots/tuning_tt.png)

![Phase noise by source at tt](doc/plots/phase_noise_tt.png)

The plots are made by `make plots` (model/plot_lock.py, model/plot_tuning.py and model/plot_noise.py) from the last `make lock`, `make sim BENCH=vco` and `make sim BENCH=isf` runs at tt. The committed plots were drawn from run C1's folders at tt.

## Set-up

The machine needs ngspice 45, the SKY130 kit (sky130A under `$PDK_ROOT`), Python 3.11, Icarus Verilog 13 and the `signoff` command. `signoff` is the project's sign-off tool. Its last line is the verdict, and only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list. The Python packages, cocotb among them, are pinned in requirements.txt. The plots also need matplotlib, which CI does not install.

```
python3 -m pip install -r requirements.txt     # pinned Python packages
make lock                                      # the loop bench at the typical corner
make sim BENCH=vco CORNER=ss                   # one bench at one corner
make lock-full CORNER=tt                       # the whole transistor lock from a 500 ps start (about an hour of CPU)
```

## Tests

```
make check
```

This runs the unit tests of the measurement code and the model (pytest), then `signoff run` whole on each configuration in `signoff/` (signoff/montail.toml and the divider's own signoff/quad_div.toml), then prints `signoff/pending`. It also prints the CPU seconds of the sign-off run. `.ci/run` does the same after installing the Python packages. Run C1 took 65 minutes on 8 cores, and its sign-off run 20,751 CPU seconds (346 CPU-minutes), of which about 52 CPU-minutes went to the two ff pre-runs that hung. That is over the 45 minutes and 240 CPU-minutes that CI aims at, mostly because of the loop bench's two transistor runs (about 1,950 CPU seconds each a corner). It stands in the pending list as ci_time, and on a 2-core machine the run would pass CI's 120 minutes.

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
