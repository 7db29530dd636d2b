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

Every figure in this section comes from run NB1 unless its line names another run. Run NB1 is `signoff run signoff/montail.toml` on a clean clone of the commit that gave the band bank its native followers, after `make layout`, on 2026-12-24 from 15:40 UTC, on 8 cores with the stock ngspice 45. Its spec check took 2,297 s and ended `SIGNOFF OPEN`: every row that failed is on the pending list. signoff/quad_div.toml, which that commit does not touch, was last run in run C16 (`SIGNOFF PASS`). Values are tt / ss / ff. The CML quadrature divider is drawn: every bench that holds it simulates its extracted layout (capacitance only, doc/quad_div.md), and the other blocks are schematics with estimated wire loads. A row marked "extracted divider" comes from such a bench, and quad_div_skew comes from the divider's own configuration. Model figures come from the sampled loop model fitted to that corner's block runs, which hold the extracted divider. Phase noise and jitter are estimates from the impulse sensitivity function, the devices' .noise and the model, since ngspice has no periodic noise analysis. Everything not met stands in [signoff/pending](signoff/pending) with its reason.

| row | limit | tt / ss / ff | from |
|---|---|---|---|
| vco_low_tail, vco_high_tail | at most 3.12, at least 3.28 GHz | 2.703–3.499 / 2.572–3.381 / 2.849–3.639 GHz | schematic with the extracted divider as load, vco bench |
| vco_low_fallback, vco_high_fallback | at most 3.12, at least 3.28 GHz | 2.695–3.488 / 2.577–3.377 / 2.830–3.623 GHz | schematic with the extracted divider as load, vco bench |
| vco_overlap_tail, vco_overlap_fallback | at least 20% of a step | 91.6, 91.5 / 53.4, 53.9 / 130.9, 131.7% | schematic with the extracted divider, vco bench (a lower bound where a pair comes from the bank fit) |
| vco_stress | at most 1.95 V | 1.826 / 1.723 / 1.915 V | schematic with the extracted divider, vco bench at the calibrated codes, every device on the tank nodes, both modes |
| vco_stress_drift | at most 1.95 V | 1.961 / 1.990 / 1.908 V, **pending**: calibration is not yet derated for the move to 1.89 V and -40 °C | schematic with the extracted divider, vco bench, the corner's codes at 1.89 V and -40 °C |
| vco_tail_gain | at least 0% | 4.46 / 1.46 / 7.14% | schematic with the extracted divider, vco bench, calibration rule on the comparator's measured trips |
| vco_tail_peak | codes 1 to 6 | 4 / 2 / 4 | schematic with the extracted divider, vco bench |
| vco_preset | 1 | 1 / 1 / 1 | schematic with the extracted divider, vco bench against model/presets.py |
| vco_start_cold | at least 0 V, ss at 1.71 V and -40 °C | 0.425 V: least settled amplitude 1.2470 V (band 16, fallback, cur 0) against a level 0 trip of 0.8220 V | schematic with the extracted divider, vco_start bench, 15 starts |
| vco_inlock_trip | at most 1 ps | 0.346 / 0.285 / 0.113 ps, run C20 | schematic with the extracted divider, vco bench: the comparator strobed at the top level in the running oscillator at the lock point, with the codes the in-lock rule leaves (no change) |
| amp_fine_step | at most 0.3% | 0.2726 / 0.2777 / 0.2726% | schematic, amp bench |
| amp_step_error | at most 0.15% | 0.0485 / 0.0506 / 0.0462% | schematic, amp bench |
| isf_tank | at most 1.0 dB | 0.622 / 0.696 / 0.523 dB | schematic with the extracted divider, and model, isf bench |
| isf_tail | at most 2.0 dB | 2.204 / 2.289 / 2.759 dB, **unmet** | schematic with the extracted divider, and model, isf bench |
| isf_device | at most 2.0 dB | 1.629 / 1.587 / 1.950 dB | schematic with the extracted divider, and model, isf bench |
| vco_tail_noise | at least 0 dB | 2.53 / 1.51 / 4.02 dB | estimate, isf bench |
| VCO figure of merit at 1 MHz (no row) | | 187.83 / 185.94 / 190.08 dBc/Hz at 7.54 / 6.93 / 7.33 mW of core power | estimate, isf bench |
| ref_spur | at most -45 dBc | -112.7 / -106.6 / -110.3 dBc | schematic with the extracted divider, pfdcp bench, 100 MHz line at the fitted zero-charge offset |
| static_phase_error (stretch) | within ±20 ps, 20 samples at tt | -24.5 to +2.7 ps over the 20 samples at tt, **two samples outside** | schematic with the extracted divider, pfdcp bench |
| gate_pulse | at least 40% | 49.91 / 49.37 / 49.79% | schematic, gate deck |
| quad_skew_nominal | within ±3 ps | +0.189 / -0.208 / +0.213 ps | extracted divider, quad deck |
| quad_skew | within ±3 ps at 3 sigma, 30 samples at ss | mean minus and plus 3 sigma -2.97 and +2.68 ps (0.03 ps to spare; pending list, quad_skew_margin) | extracted divider, quad deck |
| quad_range_low, quad_range_high | at most 2.6, at least 3.8 GHz | divides at 2.4 and 4.2 GHz, the tested extremes, at every corner (1.6 to 6.5 GHz in `make quaddiv-range`) | extracted divider, quad deck |
| pin_skew | within ±5 ps at 3 sigma, 30 samples at ss | -3.48 and +3.04 ps | extracted divider, quad deck at the gated pins |
| pin_duty | 49 to 51% at 3 sigma, 30 samples at ss | 49.25 and 50.72% (worst of the four pins) | extracted divider, quad deck at the gated pins |
| power_typical | at most 36 mW at tt | 31.78 mW, by block below | extracted divider, whole transistor PLL in lock, outputs enabled and loaded, a supply meter on each block |
| bias_startup | at most 1000 ns | **unmet**: from a fast supply ramp the bias reaches its currents after 1000 ns at tt and ss; the bias deck times the start against the copy's own current (pending list, bias_startup_figure) | schematic, bias deck |
| pd_current | at most 50 uA | 0.080 / 0.885 / 0.014 uA | extracted divider, pd deck |
| pd_current_hot | at most 50 uA, ff at 105 °C | 41.61 uA | extracted divider, pd deck |
| vmid_settle | at most 2560 ns | 1513 / 2172 / 1052 ns | schematic, bias deck, vctrl against the divider's vmid from both ends of the window |
| vmid_settle_cold | at most 2560 ns, ss at -40 °C | 1515 ns | schematic, bias deck |
| lock_typical, lock_corners | at most 50 ps | 3.67 / 3.98 / 0.20 ps | settling run of 3.6 us: behavioural oscillator and dividers fitted at each corner to the blocks with the extracted divider, transistor bias, PFD, pump and filter |
| lock_start | at least 300 ps | 500.32 / 500.31 / 500.45 ps | settling run |
| lock_settled | at most 5 ps | 0.25 / 0.76 / 0.32 ps | settling run, change of the mean over the last 40 cycles (static error -3.52 / -3.67 / +0.14 ps) |
| lock_count | 0 cycles | 0 / 0 / 0 | whole transistor loop with the extracted divider, started in lock, phase steps of each sign |
| lock_correction | 1 | 1 / 1 / 1 | whole transistor loop with the extracted divider, started in lock, phase steps of each sign |
| model_agreement | at most 20% | 0.82 / 7.15 / 1.69% | model against half the difference of the 25-cycle plus and minus transistor runs |
| bandwidth | 1.4 to 2.8 MHz | 2.452 / 1.687 / 2.118 MHz | model at the lock point |
| peaking | at most 1.5 dB | 0.80 / 0.68 / 1.13 dB | model at the lock point |
| bandwidth_window_low | at least 1.4 MHz over vmid ± 0.35 V | 1.574 / 1.042 / 1.811 MHz, **unmet at ss** | model, KVCO and vctrl's load measured at five points |
| bandwidth_window_high | at most 2.8 MHz over vmid ± 0.35 V | 2.495 / 2.427 / 2.409 MHz | model, as above |
| peaking_window | at most 1.5 dB over vmid ± 0.35 V | 0.96 / 0.92 / 1.29 dB | model, as above |
| jitter_tail (and its stretch row at 1.2 ps) | at most 1.5 ps | 0.837 / 0.984 / 0.649 ps | estimate, model with ISF and .noise |
| jitter_fallback | at most 2.5 ps | 0.838 / 0.985 / 0.650 ps | estimate, model with ISF and .noise |
| relock | at most 5 us | 2.88 / 3.83 / 2.83 us | model with the RTL in cocotb, worst of 32 return phases and five returns with fb 0.5 to 4 ns late |
| relock_band | 0 codes | 0 / 0 / 0 | model with the RTL in cocotb |
| cold_start | at most 100 us | 74.73 / 74.83 / 77.97 us | model with the RTL in cocotb |
| logic_bench, logic_cases | 0 failures, at least 6 cases | 0 failures in 31 cases, run LG2 | RTL in cocotb around the model, corner files from transistor curves runs |
| logic_reset | 0 unknown outputs | 0, run RS2 | RTL in Icarus |
| flow_clean | 0 violations | 0 (router DRC, antenna and unrouted nets), run FL7 | routed logic, flow bench |
| flow_setup_slow, flow_hold_slow, flow_setup_fast, flow_hold_fast | at least 0 ns with a 5% derate | setup 0.734 and hold 0.279 ns at the slow library corner, setup 3.343 and hold 0.095 ns at the fast one, run FL7 | routed logic with OpenRCX parasitics, flow bench |
| quad_div_skew (divider configuration) | within ±3 ps at 3 sigma, 30 samples at ss | mean minus and plus 3 sigma -1.62 and +1.67 ps, run C13 | extracted layout, quaddiv deck |

Runs CV1, CV2 and CV3 are `signoff sim` of the configuration that `make curves` writes, at tt, ss and ff, with the vco bench's cur step and trip decks on the logic's rule before the in-lock flag. VT1 is `signoff sim signoff/montail.toml vco --corner tt`, and LG2, RS2 and FL7 are the logic bench, the reset test and the flow bench, all on the tree that became the commit of the in-lock flag. All ran on 2026-12-25 (doc/vco.md and doc/logic.md have them).

Power at tt by block (power bench, run NB1, each block on its own supply meter; the parts sum to the total):

| block | mW |
|---|---|
| bias | 0.43 |
| VCO | 7.54 |
| comparator | 0.17 |
| CML quadrature divider (extracted) | 5.57 |
| four converters | 12.31 |
| TSPC divider and three tspc_load | 0.30 |
| PFD | 0.24 |
| charge pump | 0.88 |
| four gated buffers | 4.34 |
| total | 31.78 |

Notes on the table:
- The calibrated codes (cur, tail) are 4, 3 at tt, 7, 3 at ss and 0, 3 at ff, and calibration never ended in fallback. The vco bench finds them with the logic's rule on trips it measures on the transistor comparator, and checks them against model/presets.py, from which the other benches start (row vco_preset, which allows the final band one code off). The vco bench's final bands are 9, 5 and 15, and the loop bench tunes to the same bands at 3.2 GHz, at vctrl 0.874 / 1.011 / 0.945 V.
- The band bank's switches are driven by native followers, so an on switch gets about 1.5 V of gate at ss, 1.71 V and -40 °C, where the standard followers gave 0.79 V and the bands with bit 3 or 4 on did not start (vco-bank-switch-cold note). Row vco_start_cold starts the VCO there from one kick at the bands around 3.2 GHz and at band 16 in fallback at cur 0. The bank now loses less at every corner, so calibration ends two cur codes lower at tt and one lower at ff than before.
- The comparator's top level is code 97, set from the stress point at 1.89 V (1.827 V of amplitude at the slow process and -40 °C). See doc/vco.md and doc/comparator.md.
- The varactor has a fourth slice on a tap at 0.77 vdd. KVCO is 46.6 / 61.8 / 43.5 MHz/V at vmid - 0.35 V, vmid and vmid + 0.35 V at tt, and 54.3 / 62.1 / 34.3 MHz/V at ss (vco bench), where the top of the window still droops (pending list, bandwidth_window_low and vco_kvco). At ss band 5 sits 9 MHz under 3.2 GHz at vmid, so the loop locks at vctrl 1.011 V, where KVCO is 44.6 MHz/V, and the bandwidth there is 1.69 MHz. C1 grew from 20 to 25 pF so that the peaking at the low-KVCO end of the window holds at ff (loop-lock-window note).
- At ss calibration ends on the top cur code, and the tail mirror sits at its knee at the top codes (pending list, tail_source_headroom). A cur step disturbs the mirror for tens of ns (pending list, vco_cur_step); one code down from the calibrated codes in the running oscillator moves its edges by -226 ps beyond the new frequency's ramp at tt (run CV1), so in lock a top-level trip sets amp_high (TAIL bit 7) and changes no code, and nothing in lock lowers an amplitude that supply and temperature raise after calibration (pending list, vco_stress_drift).
- The PFD is held in reset while cp_en is low and released on the reference's falling edge. Relock from a return about half a period off takes about 3 us, because the pull-in is limited by the pump window's headroom; no return slips a cycle (model-relock-return-phase note).
- The divider runs at 1.4 mA a latch, 1.4 times its schematic's first current, because its extracted outputs carry about 37 fF of wiring each and at 1.0 mA the extracted divider's own skew had a sigma of 1.22 ps at ss (quaddiv-extracted-skew note). It draws 5.57 mW at tt. quad_skew holds with 0.03 ps to spare at ss. The converters set it, and other draws of their 30 samples gave -3.31 / +3.10 ps and -2.66 / +2.50 ps with the same circuits (quaddiv-quad-skew note), so it stands as an open point in the pending list (quad_skew_margin).
- pd clamps the tank to vss. At ff and 105 °C the largest shares of the 41.6 uA (run C13) are the lvt tail mirror's leakage (15.5 uA), the PFD (8.5 uA), the converters (7.2 uA) and the gated buffers (6.6 uA); doc/blocks.md has the table.
- The pump's current noise still sets most of the jitter, so the two modes read nearly alike although the VCO is 1.5 to 4.0 dB quieter at 1 MHz with the tail resonators.
- The control logic, routed by the stock OpenROAD flow on sky130hd, has 2,277 cells (fill and taps left out) in 21,600 µm² (run FL7 of 2026-12-25, `signoff sim signoff/montail.toml flow`, 144 s and 220 CPU seconds). doc/logic.md has the flow.
- Jitter and the reference profile are described in doc/model.md, the ISF in doc/isf.md, the comparator in doc/comparator.md and the logic's rules and cases in doc/logic.md.

### The loop

The loop is signed off by the specification's two runs at each corner, because the whole transistor lock from a 500 ps start takes 50 CPU-minutes to 1.6 CPU-hours a corner, depending on the machine. The loop bench first measures the band and KVCO near the lock point, the pump's currents, the filter, vctrl's load and the dividers' delays, and fits the sampled model to them. The settling run then simulates the transistor bias, PFD, pump and filter with a behavioural oscillator and dividers fitted to those measurements, from a 500 ps start, for 3.6 us after the pump is enabled, and its last 20 cycles are judged. Two whole transistor runs, started in lock at the preset band, codes and vctrl, take a 100 ps phase step of each sign and last 25 reference cycles each. Their first ten cycles give the count and the sign of the correction, and half their difference, which cancels the drift they share, is compared with the model. doc/loop.md has the method and each run's figures.

In run NB1 the loop bench took 2,619 / 2,513 / 2,693 CPU seconds (tt / ss / ff), of which the settling run took 469 to 501 s and the two transistor runs 873 to 937 s each, with no run repeated without KLU. The model bench took 377 / 347 / 444 s, the vco bench 881 / 806 / 845 s and the power bench 591 s at tt. These are loaded seconds: NB1 ran beside hand decks on the same 8 cores, and one of the vco bench's decks took 22.7 s with the old bank and 23.5 s with the native followers when both ran together there. The delay from the tank to the feedback edge, through the divider, a converter and the TSPC divider, is 750.7 / 1009.0 / 564.6 ps in run NB1 against 748 / 1007 / 561 ps on the schematic in run C8: the faster latches make up for the wiring. These times move with the machine (see the loop-ci-cpu note). The tank now starts at its operating point from a current pulse, and the step runs start before the block runs. That start removed the overflow in runs LP2 to LP4 and C15, but not everywhere (one ss step run reran in run C16, and 0 / 3 / 1 runs at tt / ss / ff in run J1): in run LT1 (`signoff sim` of the loop bench at tt on commit d6c8b3f, later on the same day) both step runs stopped at their first time point under KLU and ran again with the default solver, 1,908 CPU seconds in all (loop-step-cpu note, pending list, vco_cosh_reruns). `signoff sim` of the loop bench on commit 63f8c88 (runs LP2, LP3 and LP4, 2026-12-23) took 2,035 / 2,150 / 2,041 CPU seconds and 14 to 15 minutes a corner, with reruns_without_klu = 0 at every corner. That is still over the loop bench's CPU cap, because the model_agreement row holds the step runs at 25 cycles (doc/loop.md, CPU time).

The whole transistor lock from a 500 ps start, `make lock-full CORNER=tt` (run LX2, on a copy of commit 9bd3f1f, with the circuits and tt codes before the tail banks were recentred), started 500.89 ps from lock, was within 50 ps for good from 0.93 us and ended with 44.40 ps over its last 20 cycles (mean 38.55 ps). It took 2,990 CPU seconds and 52 minutes on one thread. It has not been run on the present circuits.

![Lock at tt](doc/plots/lock_tt.png)

![Tuning curves at tt](doc/plots/tuning_tt.png)

![Phase noise by source at tt](doc/plots/phase_noise_tt.png)

The plots are made by `make plots` (model/plot_lock.py, model/plot_tuning.py and model/plot_noise.py) from the last `make lock`, `make sim BENCH=vco` and `make sim BENCH=isf` runs at tt. The committed plots were drawn with the same commands from run NB1's loop, vco and isf benches at tt.

## Set-up

The machine needs ngspice 45, Magic (for the drawn divider), the SKY130 kit (sky130A under `$PDK_ROOT`), OpenROAD, Yosys with read_slang and OpenROAD-flow-scripts (under `$FLOW_HOME`) for the logic's flow, Python 3.11, Icarus Verilog 13 and the `signoff` command. `signoff` is the project's sign-off tool. Its last line is the verdict, and only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list. The Python packages, cocotb among them, are pinned in requirements.txt. The plots also need matplotlib, which CI does not install, and the layout picture the klayout Python module.

```
python3 -m pip install -r requirements.txt     # pinned Python packages
make lock                                      # the loop bench at the typical corner
make sim BENCH=vco CORNER=ss                   # one bench at one corner
make lock-full CORNER=tt                       # the whole transistor lock from a 500 ps start (50 to 100 CPU-minutes)
make layout                                    # the divider's layout, build/layout/quad_div.gds
make quaddiv-range                             # the drawn divider's input range, extracted and schematic
make flow                                      # the logic's OpenROAD flow and its figures, in build/flow
```

## Tests

```
make check
```

This runs the unit tests of the measurement code and the model (pytest), draws the divider's layout with Magic and extracts it (`make layout`), then `signoff run` whole on each configuration in `signoff/` (signoff/montail.toml and the divider's own signoff/quad_div.toml), then prints `signoff/pending`. It also prints the CPU seconds of the whole sign-off (`== sign-off CPU seconds`). `.ci/run` does the same after installing the Python packages.

The sign-off does not fit the plan's 10,800 CPU seconds, and it does not fit two cores (pending list, signoff_cpu). Run C16 is `.ci/run` on a clean clone of commit d60a53e (2026-12-23/24, 00:22 to 01:03 UTC, empty HOME, CI=true, 8 cores, no other simulations on the machine). It passed (SIGNOFF OPEN for signoff/montail.toml with every failure on the pending list, SIGNOFF PASS for signoff/quad_div.toml) in 41 minutes and printed 14,053 CPU seconds of sign-off. Run C15, the same on commit f2eacd0 (22:08 to 23:10 UTC), was pinned to six cores while the `-j 2` run J1 had the other two; loaded 10 to 15 deep, it took 62 minutes and 18,118 CPU seconds, because CPU seconds grow under such a load (the loop bench's settling run took 560 to 577 CPU seconds there against 287 to 373 s otherwise). The table gives each bench's CPU seconds in C16, and its longest wall time in C15 and C16, against the plan's cap and the bench's time limit. Command benches print their CPU seconds; for deck benches, which run one ngspice thread a run, the sum of the runs' wall times stands in.

| bench | C16, CPU-s (tt + ss + ff, or all runs) | B1, CPU-s | cap, CPU-s | longest wall, min (C15 / C16) | minutes |
|---|---|---|---|---|---|
| loop | 2,069 + 2,023 + 2,224 | 2,276 + 2,076 + 3,245 | 4,200 | 30.5 / 19.7 | 95 |
| vco | 672 + 707 + 612 | 605 + 652 + 547 | 2,000 | 14.7 / 11.0 | 50 |
| model | 298 + 265 + 336 | 316 + 266 + 330 | 1,000 | 15.1 / 10.3 | 60 |
| amp, isf | 677, 696 | 596, 520 | 1,100 | 4.5 / 4.0, 6.6 / 5.1 | 20, 40 |
| power | 445 | 491 | 500 | 18.1 / 11.8 | 90 |
| pfdcp, quad, pd, bias, gate, logic, reset | 406, about 413, 250, 67, 61, 63, 0.2 | 405, about 770, 280, 59, 64, 58, 0.2 | 1,500 | 1.1 (pfdcp), 3.4 (a pd run), 2.9 (logic) in C15 | 40 (pfdcp), 30 a deck run, 20 (logic), 5 (reset) |
| flow | 240 | not built | 300 | 5.4 / 4.5 | 20 |
| vco_start (ss at -40 °C only) | not built in C16; 598 in run NB1 | not built | none in the plan | 8.7 in run NB1 | 30 |
| faults | about 980: the model bench at three corners 849, logic 65, the bias decks | not built | 200 | 627 s / 659 s for the three | |

Run C17 is `.ci/run` on a clean clone of commit 8591a91 (the band bank with native followers; 2026-12-24, 16:32 to 17:44 UTC, empty HOME, CI=true, 8 cores, no other simulations on the machine). It passed (SIGNOFF OPEN for signoff/montail.toml with every failure on the pending list, SIGNOFF PASS for signoff/quad_div.toml) in 72 minutes and printed 16,313 CPU seconds of sign-off. Its loop bench took 2,249 / 2,092 / 2,793 CPU seconds (tt / ss / ff) and 19 / 18 / 47 minutes: both ff step runs stopped on the varactor's cosh under KLU and ran again with the default solver, the second only after the first had finished. The vco bench took 731 / 667 / 695, vco_start 448, the model bench 338 / 312 / 378, the isf bench about 249 a corner and the power bench 538 CPU seconds, and the three faults of signoff/montail.toml were caught in 799 s with the same figures as in run NB1. The vco_start bench came after C16: in run NB1 it took 598 CPU seconds (491 in run ST2, which ran beside three vco benches) and reran 2 of its 15 starts without KLU, and it adds that much to the total that signoff_cpu records. The loop bench reran 0 / 1 / 0 runs without KLU in C16 (tt / ss / ff). Every bench's time limit is more than twice its longest wall time in C15 and in C16. The isf bench's oscillator decks now run on the default solver, since a phase-noise run of the model bench overflowed the varactor's cosh under KLU in the CI run before C15 (isf-default-solver note); that costs the isf bench about 60 CPU seconds a corner (230 to 237 in C16 against about 173 in B1). Three attempts on the CPU total are recorded: the tank's pulse start with the step runs first (varactor-cosh-tank-start note), shorter runs in the short benches and the model bench (short-bench-cpu and model-bench-cpu notes), and a 10 ps largest step in the loop bench, which cut its CPU by about a third but moved the lock point by 0.1 V of vctrl and was not kept (loop-step-cpu note). The loop bench needs about 6,000 CPU seconds on an unloaded day, because the model_agreement row holds its two whole transistor step runs at 25 cycles, and the fault that reaches the model reruns the model bench at three corners. signoff starts its runs in the order of the locked rows, so the longest benches cannot be put first from the configuration.

Run C20 is `.ci/run` on a clean clone of commit d5d7e38 (the in-lock top-level flag; 2026-12-25, 03:25 to 04:09 UTC, empty HOME, CI=true, 8 cores, no other simulations on the machine). It passed (SIGNOFF OPEN for signoff/montail.toml, 55 of 63 spec items, every failure on the pending list, and SIGNOFF PASS for signoff/quad_div.toml) in 44 minutes and printed 15,605 CPU seconds of sign-off. Its vco bench took 673 / 640 / 726 CPU seconds (tt / ss / ff) with the trip deck, and read vco_inlock_trip at 0.346 / 0.285 / 0.113 ps; the loop bench took 2,300 / 2,170 / 2,308 CPU seconds with no run repeated without KLU, and one pfdcp deck at ff ran again without KLU. The logic bench ran 31 cases with no failure in 74 CPU seconds, and the three faults of signoff/montail.toml were caught in 657 s.

Run J1 is the same sign-off with two cores: `signoff run -j 2` on each configuration, on a clean clone of commit f2eacd0 with the layout built first, pinned to two of the eight cores (taskset), from 22:08 to 00:20 UTC on 2026-12-23; its first 62 minutes ran beside run C15 on the other six. It took 132 minutes (7,933 s) and 15,013 CPU seconds, against 62 minutes on six to eight cores in C15, and over the 105 minutes that a two-core machine allows inside CI's 120. Its spec check of signoff/montail.toml took 116 minutes, its faults 15 minutes and the divider's configuration under 2. The loop bench took 2,096 / 1,958 / 1,955 CPU seconds (tt / ss / ff) and reran 0 / 3 / 1 runs without KLU. Both runs ended SIGNOFF OPEN for signoff/montail.toml and SIGNOFF PASS for signoff/quad_div.toml, with the same rows open.

The sign-off also plants four faults, each a patch in tests/faults/ that it applies to a copy of the project. Each must make a passing row or check fail.

| patch | fault | caught by |
|---|---|---|
| quad_div_crossed_track_gates | the divider's Q latch takes the I latch's gate tracks | LVS of the drawn divider (signoff/quad_div.toml) |
| montail_tail_code_precedence | the tail code loses the parentheses around the half run length, so a passing run that starts above code 0 gives a code under its middle | row logic_bench (case calibration_longest_run) |
| montail_vmid_follower_tail | the vmid follower's tail is one 10 uA finger instead of 40 uA | row vmid_settle (bias bench) |
| montail_filter_resistor_width | the zero resistor's segments are the 0.35 um poly, so R is about 92 kOhm at tt instead of 44 | row bandwidth (model bench) |

Run C15 caught all four, and so did run C16 (schematic benches, the divider extracted). The logic bench failed calibration_longest_run (1 failure, 63 CPU seconds). vmid_settle read 3518 / 5048 / 2505 ns (tt / ss / ff) against 1513 / 2172 / 1052 ns without the fault and the 2560 ns limit. The bandwidth read 3.549 / 3.427 / 3.287 MHz against 2.470 / 2.158 / 2.145 MHz without it and the 2.8 MHz limit, and the model bench took 772 CPU seconds over the three corners in C15 (849 in C16). The faults check of signoff/montail.toml took 627 s of wall time, and the divider's layout fault was caught by LVS in signoff/quad_div.toml (7 s). Run NB1, on the band bank with native followers, caught the three of signoff/montail.toml in 749 s: logic_bench with 1 failure, vmid_settle at 2505 to 5048 ns and the bandwidth at 3.170 to 3.532 MHz over the three corners.

## Files

| folder | contents |
|---|---|
| layout/ | the Magic script of the drawn CML quadrature divider and the script that draws its picture |
| spice/ | one subcircuit a file: leaf blocks of kit devices, the VCO assembly `vco.spice`, the coil models and the top `montail.spice` |
| rtl/ | the control logic in SystemVerilog, one module a file, top `montail_ctrl.sv` |
| flow/ | the logic's OpenROAD flow: its configuration, constraints, the script that runs it and the script that times the routed result |
| benches/ | ngspice decks of the blocks, and the behavioural oscillator and dividers of the loop's settling run |
| model/ | the command benches (`vco_bench`, `vco_start`, `isf_bench`, `amp_bench`, `pfdcp`, `model_bench`, `loop`, `power_bench`, `logic_bench`, `reset_bench`, `flow_bench`), the bias deck's vmid measure (`vmid.py`), the sampled loop model (`pll.py`), its block measurements (`blocks.py`), the ISF (`isf.py`), the logic's view of the analog top (`plant.py`), the calibrated presets and the waveform measurements |
| signoff/ | the sign-off configurations, their locked limits and the pending list |
| tests/ | pytest tests, the cocotb bench and the reset test of the logic (tests/logic/), with their inputs in tests/cases/, and the planted faults in tests/faults/ |
| doc/ | design review, block notes (vco, comparator, isf, pfdcp, blocks, model, loop, logic, quad_div), and design failures in doc/notes/ |
