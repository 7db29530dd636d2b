Design review
=============

The plan was reviewed before design work by readers who had no part in it and who saw only the specification and the plan. They worked concrete cases by hand and reported faults they could show. A second review of the plan, also by hand, added cases 11 to 14. A review of the first transistor loop, made on its netlists and waveforms with the shortest simulation that shows each case, added cases 15 to 25, and a hand review of the changed plan added cases 26 to 29. A review of the logic, model and corners, which read the netlists, benches, RTL and waveforms and confirmed each case with a short run, added cases 30 to 41 for the oscillator, the comparator and the calibration logic, and cases 42 to 53 for the loop, the outputs, power-down and the bias. The Record column gives each case's number in the review record ("Design review of the plan", with its sections on the first transistor loop and on the logic, model and corners); cases 11 to 14 come from a review that the record does not hold. The plan was changed for each case below, and the table names the test or run that covers it. Where that test does not exist yet, the table says so, and the case stands in the sign-off pending list. Run C4, which most figures of cases 1 to 41 come from, is `.ci/run` on a clean clone of commit 1d89274 on 2026-12-22 (schematic; see the README's Results). Cases 42 to 53 quote run C8, `.ci/run` on a clean clone of commit aba6eba on 2026-12-23 (schematic).

.. list-table::
   :header-rows: 1
   :widths: 4 5 29 8 28 26

   * - #
     - Record
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - 1
     - A pump current from a beta multiplier makes Icp·R vary as 1/(µR). Bandwidth reaches 3.0 to 3.5 MHz at ss and peaking 1.5 to 1.7 dB at ff, and the typical bandwidth was underestimated (1.35 to 1.44 fc, not 1.33).
     - high
     - Icp is vdd/4 across a res_high_po of the loop filter's type, so Icp·R follows the supply only. Loop re-centred at Icp 120 µA, R 44 kΩ, C1 20 pF, C2 0.31 pF, KVCO 55 MHz/V within ±10% over vmid ± 0.35 V.
     - Model bench bandwidth and peaking rows at every corner. The pfdcp bench prints Icp at every corner, and the loop bench prints the KVCO at the lock point.
   * - 2
     - 2
     - A lock window that sampled only up or dn after a delayed reference edge reads "near" every cycle when the feedback leads, because dn is reset by the reference edge first. A VCO 18 MHz fast would lock with 240 ps of error.
     - high
     - Two-sided window: up sampled at a delayed reference edge and dn at a delayed feedback edge, near only when both are low.
     - The pfdcp bench prints the window for both signs of error, and the cocotb cases with the VCO fast and with vctrl clamped must not lock.
   * - 3
     - 3
     - A loss-of-reference detector that samples a reference toggle once per feedback cycle fires falsely as the phase slews during pull-in, relock or band search. The sequencer stops with the reference, so the hold state could not be entered, and the freeze charge was understated.
     - high
     - Loss after two empty feedback periods (one in lock), armed in every state. A loss aborts and repeats a count window, clears lock at once, and holds until 16 good reference cycles after the return. The model's relock includes about 0.1 V of pump charge before the freeze.
     - cocotb cases (a loss in each step, the return phase swept over a cycle with exactly one hold each, a return interrupted by a second loss) and the model bench's relock and relock_band rows.
   * - 4
     - 4
     - A 512-cycle count with nearest-band decisions leaves the lock point up to 0.77 of a step from the centre (vmid ± 0.43 V at ss), where the varactor gain has drooped.
     - medium
     - Binary search with 256-cycle counts, then the chosen band and the neighbour the count points to over 2048 cycles. Staggered varactor slices hold KVCO within ±10% over vmid ± 0.35 V.
     - The vco bench (f at both ends of the pump window, KVCO at vmid ± 0.35 V), a cocotb case half a step plus one count from a band centre, and the model bench's cold start. KVCO droops above vmid, listed as vco_kvco.
   * - 5
     - 5
     - A 3.5 mA core with a Q 11, 2 nH tank gives 1.97 V differential, which stresses each cross-coupled device beyond 1.95 V (2.03 V at Q 12).
     - medium
     - Core current 2.4 mA (about 1.35 V at Q 11, 1.48 V at Q 12).
     - The vco bench's stress row in both modes at every corner. The plan's current was later raised to the edge of the voltage-limited regime, with a trim, under case 15.
   * - 6
     - 6
     - Beta-multiplier currents go as 1/(µR²). At the crossings of the specification's ranges they move by ×0.57 and ×1.76, halving the VCO amplitude or breaking the stress row, collapsing the CML swing and moving the bandwidth out of its window.
     - high
     - Block currents are mirrored from the V-to-I reference. The beta multiplier biases only amplifiers and starts the bias.
     - The bias block bench prints every output current at tt, ss and ff. The crossing runs (make crossings, doc/crossings.rst) are not built yet.
   * - 7
     - 7
     - A comparator threshold from a divider of vdd does not track the tuned amplitude, which follows the tail current and the coil's Q. At ss every code passes, and at ff the window is within the comparator's offset.
     - medium
     - A 2-bit threshold DAC on a replica detector's reference. Calibration descends from the highest level and takes the middle of the longest passing run at the first level where any code passes, and falls back when no code passes at the lowest level.
     - Replaced by cases 17, 26 and 27. The amp bench prints the trip points at every corner, and the cocotb cases calibrate on each corner's curve.
   * - 8
     - 8
     - A lock timeout that restarted the search at step 2 with the pump on and vctrl free made every lockable band read 256, so the search drifted to a band that locks only at a rail.
     - medium
     - Every restart passes through step 1 (vctrl held, pump off), asserted in the RTL.
     - cocotb case in which the first lock is refused, with vctrl held and the pump off throughout the retried steps, and the RTL assertion.
   * - 9
     - 9
     - COUNT read as two bytes with no snapshot can straddle an update near 0x1FF/0x200.
     - medium
     - Reading the low byte latches the high byte.
     - cocotb register case reading COUNT back to back across many updates.
   * - 10
     - 10
     - With a 2.85 to 3.55 GHz bank the top of the range at ss is only 2.8% above 3.28 GHz.
     - medium
     - Bank 2.80 to 3.60 GHz at typical (LSB about 21 fF).
     - The vco bench's coverage rows at every corner in both modes.
   * - 11
     -
     - Comparator levels fixed to the typical amplitude cannot find the tuned tail code at ff, where the amplitude is about 1.3 times typical and every code passes the top level, and at tt a tail tank that no code tunes can pass at 60% without triggering fallback.
     - medium
     - Calibration measures every code against levels that reach well above the typical amplitude and takes the peak, and falls back unless the best code beats the fallback amplitude by a set margin. The jitter rows use the calibrated code.
     - The first cut showed the case and worse, with amplitude flat within 0.7% over the tail codes at tt. It is now covered by cases 15, 17, 26 and 27: the 7-bit DAC reaches 121% of the typical amplitude, and calibration finds the fallback level and tests each code one fine step above it. The cocotb cases calibrate on each corner's curve and on one where no code passes.
   * - 12
     -
     - The band search runs in fallback. Clearing fallback for tail calibration raises the frequency, and one neighbour in step 4 cannot undo a shift of a band step or more, so lock times out and the restart repeats the same search.
     - medium
     - After tail calibration, step the band with 256-cycle counts until the count error changes sign, then run step 4. The model keeps separate frequency tables for tail mode and fallback.
     - The cocotb band re-step case, and the model's separate band tables for tail mode and fallback (model bench). The first-cut VCO block bench at tt gave a shift from fallback to tail mode of at most 0.6 of a band step.
   * - 13
     -
     - Power-down stops the clock that the output gates need to close, so a dying or restarting clock can pass runt pulses, and the synchroniser flops have no defined state at power-up.
     - medium
     - The gated buffer's synchroniser flops are held cleared while pd is high. On stop or reset the logic drops out_en, keeps the clock running until all four gates have closed, then raises pd.
     - The gate bench (in the sign-off configuration) holds en high while pd is high and sees no output edge and at most 12 mV on the synchroniser flops at tt, ss and ff. The stop sequence is covered by case 28's cocotb cases.
   * - 14
     -
     - A reference loss during tail calibration returns the sequencer to lock with an unfinished tail code and no fallback decision.
     - medium
     - Return to lock only if the final band step had finished before the loss, otherwise restart from power-up in fallback.
     - The cocotb case with a reference loss in each sequencer step, which must restart from step 1 before step 4 ends and hold afterwards.
   * - 15
     - 11
     - The tail resonators cost amplitude. At 2.25 mA the core is current-limited, and at tt, band 16, tail mode gives 1.162 to 1.170 V over codes 0 to 7 against 1.231 V in fallback (4.9% below). Tail mode wins only in the voltage-limited regime, and no fixed current holds both the tail gain and the 1.95 V stress over the corners (ff reaches 1.951 V at 3.55 mA).
     - high
     - The core runs at the edge of the voltage-limited regime, with a 3-bit core-current trim (cur) that calibration sets under a stress-safe comparator level.
     - The vco bench prints vco.tail_gain_pct and vco.stress_v at the code calibration picks at every corner (rows vco_tail_gain and vco_stress). Run C4 gave +3.84 / +0.33 / +7.98% and 1.884 / 1.797 / 1.918 V (tt / ss / ff) at cur codes 7, 7 and 2. The isf bench prints the tail mode's phase-noise benefit (row vco_tail_noise).
   * - 16
     - 12
     - The tail banks were centred by an AC test at the operating point, but in oscillation both resonators sit above 2f0 (NMOS tail 154 Ω at +47°, PMOS tail 65 Ω at +58° at code 4), the PMOS side at no code. Amplitude against code is flat within 1%, so no code can be picked from it.
     - high
     - Each bank is centred on the running 2f0 from a transient (phase of the tail node's 2f0 voltage against its current), and its range widened so the end codes detune the resonator well outside its bandwidth.
     - The vco bench prints both tails' phase at 2f0 at the calibrated code: NMOS and PMOS tail 29.8 and 11.2° at tt (code 3), 60.5 and 48.5° at ss (code 0) and 58.0 and 46.7° at ff (code 3) in run C4. Amplitude against code then still fell from code 0 to 7 with no top; case 30 moved the top inside the bank.
   * - 17
     - 13
     - The comparator's four levels (60 to 100% of the typical amplitude) cannot resolve a tail-over-fallback gain of 1 to 6%.
     - medium
     - A threshold DAC with a stress-safe top level. Calibration finds the fallback level first, tests each tail code one margin above it, takes the middle of the longest passing run, and falls back when none passes.
     - The amp bench prints the trip points and the fine step at every corner. The cocotb cases calibrate on each corner's amplitude-against-code curve and on a curve where no code passes.
   * - 18
     - 14
     - Only ck0's converter drives the TSPC input, so ck0 lags the other phases by 4.0 / 4.8 / 3.6 ps (tt / ss / ff) at the converters and 5.7 / 7.1 / 4.7 ps at the pins without mismatch. The quad bench loaded every converter alike and read 0.00 ps, and a 3-sigma row about the mean cannot see a systematic skew.
     - high
     - All four converters carry the same load (a dummy TSPC input on ck90, ck180 and ck270), and the quad bench loads each with its real next stage. A nominal skew row joins the 3-sigma row.
     - Row quad_skew_nominal (quad bench, every corner) and row quad_skew (30 samples at ss). In run C4 the nominal skew is under 0.04 ps at every corner, and the mean minus and plus 3 sigma at ss are -2.36 and +2.16 ps, after a differential preamplifier went ahead of each converter (see the conv-skew-mismatch note). At the pins the gated buffers widen the sigma to 5.17 ps, which no row judges, listed as pin_skew.
   * - 19
     - 15
     - The pump's replica matching loop nearly oscillates: a 10 µA, 2 ns kick into the replica node rings at 38 MHz with damping 0.04 at ff (0.08 at tt, 0.13 to 0.17 at ss), worst mid-window, for about ten reference cycles.
     - high
     - At least 60° of phase margin in the replica loop over the pump window at every corner.
     - The pfdcp bench prints the replica loop's damping from a kick at three vctrl values (0.71 / 0.63 / 0.83 at tt / ss / ff in run C4, was 0.08 at tt).
   * - 20
     - 16
     - pd does not power the converters down. Each biases itself at its trip point, so the PLL draws 1.47 / 1.23 / 2.05 mA (tt / ss / ff) with pd high and leaves mid-rail levels on the TSPC and gate inputs.
     - medium
     - pd switches in each converter stop its bias and clamp its output low. Every block together draws under 50 µA with pd high.
     - Row pd_current (pd deck, every corner). The converters, the TSPC divider, the VCO's bias network (through a header) and the PFD's inputs power down, and the PLL draws 1.30 / 4.36 / 0.39 µA (tt / ss / ff) with pd high in run C4.
   * - 21
     - 17
     - C2 left out the VCO's load on vctrl (0.43 pF at 2.5 MHz, 0.35 pF at 10 MHz at tt), so C2 was about 0.7 pF, the third pole fell from 11.6 to about 5 MHz and the phase margin from 73° to about 65°.
     - medium
     - C2 is everything on vctrl, the varactor wells included. The drawn capacitor shrinks, and the model fits C2 from an AC run at each corner.
     - The loop filter has no drawn C2. The model and loop benches fit vctrl's load from AC runs at each corner, and the model bench's bandwidth and peaking rows judge the result. In run C4 the third pole sits at 6.71 / 3.74 / 4.02 fc (tt / ss / ff), under the plan's 4.5 fc at ss and ff (listed as vco_third_pole).
   * - 22
     - 18
     - The PFD's unit input inverters saw a 129 ps feedback edge and a 40 ps reference edge, so the dn path was 22 ps slower and the loop settled with the feedback about 25 ps early. The pump bench drove both inputs alike.
     - medium
     - Matched input stages whose delay does not depend on the edge rate. The pump bench feeds the feedback through the TSPC output stage and the reference through 50 Ω with 50 ps edges.
     - The pfdcp bench feeds fb through a converter and the TSPC divider and the reference through 50 Ω with 50 ps edges, and prints the path skew and the static phase error (stretch row, 20 samples). The skew fell from 22 ps to 7.7 ps at tt but is 13.0 ps at ss and -1.5 ps at ff (run C4), above the plan's 5 ps at tt and ss, and one of the 20 samples at tt reads -20.6 ps, outside the stretch row's 20 ps; listed as pfd_path_skew.
   * - 23
     - 19
     - The whole transistor lock run took 2,200 to 3,950 CPU seconds a corner with the stock ngspice, so CI took 41 to 66 minutes on 8 cores and would pass 120 minutes on 2.
     - high
     - The specification's two runs: a settling run with fitted behavioural oscillator and dividers, and transistor runs started in lock with a phase step of each sign. The full run is a make target.
     - Rows lock_count and lock_correction (transistor runs started in lock) and model_agreement at every corner, with lock_typical, lock_corners and lock_start on the settling run. The full transistor lock is `make lock-full`. In run C4 the loop bench took 1,396 to 1,493 CPU seconds a corner, and the whole .ci/run 22 minutes and 128 CPU-minutes on 8 cores.
   * - 24
     - 20
     - vmid came from 50 kΩ, so with C1 the hold settled in 1 to 2 µs and about 16% of a restart offset remained after step 1's 256 cycles.
     - low
     - vmid is buffered.
     - The bias bench prints vmid's settling with the pump's hold gate and the filter as load (4.5 / 8.4 / 1.2 mV from vmid after 2.56 µs at tt / ss / ff).
   * - 25
     - 21
     - The tt lock run went from -500 ps to -250 ps in ten cycles and overshot to +112 ps (22% of the step), where a pump loop with the measured Icp, KVCO, R, C1 and C2 predicts -172 to -205 ps and 9 to 10%. The transistor loop is slower at first and less damped than its block values predict.
     - medium
     - Find the cause before the model is fitted, mend it where it is a circuit fault, and let the model keep whatever dynamics the transistors show.
     - The cause was the varactor gates' bias, fed through 50 kΩ from taps a few hundred kΩ from the rails, so part of the varactor charge settled in 50 to 200 ns, inside the loop band. The feeds are now 20 kΩ from a ladder of about 160 µA with no tap capacitors, so the gate charge settles in about 10 ns (see the vco-varactor-tap-drift note), and the model carries the remaining varactor branch, fitted from an AC run at each corner. Row model_agreement compares the model with the transistor phase-step runs. See the loop-step-response note.
   * - 26
     - 22
     - Sixteen levels over 60 to 125% are about 3.6% apart near the top, against a tail gain of 1.4% at ss and 2.2 to 4.0% at tt. A tail code passes the fallback level plus one step only by chance, so most ss dice would end in cal_fail.
     - high
     - 4 coarse and 3 fine DAC bits, the fine step at most 0.3% of the amplitude. The fallback level is found to the fine step, and codes are tested one fine step above it.
     - The amp bench prints the fine step (0.25% of the amplitude at tt and 0.27% at ff). The cocotb cases on each corner's curves, and on the ss curve with +0.69% of tail gain, must end at the outcome of a reference of the rule on the same curves and levels.
   * - 27
     - 23
     - The levels follow vdd, so a top level at 1.31 times typical at ff let the current step stop about three codes too high (2.06 V). The current was set at code 4, off tune at ff, a cal_fail left fallback unchecked, and a fallback level at the top left no level for the margin.
     - high
     - The top level comes from ff's stress point. The chosen mode is checked against it after the tail step, lowering cur and repeating when it trips, and again at the band the re-step ends on, before the long counts, where a trip lowers cur by one code without repeating a count. In lock the top level is strobed every 1024 cycles. The fallback level plus the margin is bounded by the DAC's top.
     - The vco bench measures stress at the codes that calibration picks. The cocotb cases include a trip at the final band (cold start 91.6 µs in run L6) and an amplitude rising 14% in lock.
   * - 28
     - 24
     - The stop sequence counted reference cycles, so with the reference lost a reset never raised pd, and a power-on reset before the reference started hung the same way. Raising pd directly on reset would clear the gates mid-pulse.
     - medium
     - The wait counts fb_clk cycles in the feedback domain. Reset reaches pd only through the sequence, pd rises at once when fb_clk has stopped, and pd is high out of power-on reset.
     - cocotb cases for the stop sequence, a reset during a reference loss, and a reset or stop with the VCO stopped. The Icarus reset test counts unknown outputs during and after reset (row logic_reset).
   * - 29
     - 25
     - The two transistor runs take 18.5 to 20.4 CPU-minutes, which left 10 minutes of the 30-minute run limit for the settling run and a second copy of the model bench's ISF, noise and cocotb work.
     - medium
     - In loop mode the bench measures only what the loop needs, its runs go in parallel, and it sets its minutes and prints its CPU seconds.
     - Every command bench prints cpu_s, the loop bench runs its settling run and both transistor runs in parallel, and .ci/run prints the sign-off run's CPU seconds. Runs C3 and C4 took 16 and 22 minutes and 101 and 128 CPU-minutes in all on 8 cores. The same loop bench at tt took 2,130 CPU seconds on the morning of 2026-12-22, 1,050 in C3 and 1,404 in C4, so the margin to 240 CPU-minutes depends on the machine's speed (see the loop-ci-cpu note).
   * - 30
     - 26
     - The tail banks were centred on the wrong reference. At tt, band 10, cur 7 the NMOS tail read +69.8°, +30.2° and −43.3° at codes 0, 3 and 7, amplitude fell from code 0 to code 7 at every corner, and at matched frequency its top lay near code 0. The centring counted the coil, the bank and the wire, but not the pair's capacitance and the off fallback switch on the same node (about 300 fF at tt).
     - high
     - Both fixed MIM capacitors are about five units smaller (NMOS 15.7 to 8.5 µm, PMOS 16.9 to 8.0 µm), so the top of the settled amplitude against code lies inside the bank at every corner.
     - Row vco_tail_peak (vco bench, every corner). Bench runs V7T, V6S and V6F put the top at codes 3 / 2 / 4 (tt / ss / ff), with tail gains of 3.92 / 0.61 / 7.65% at the calibrated code 3. The bench reads amplitude at a fixed band, as the logic does, and prints the frequency the tail code pulls (34 / 11 / 41 MHz from code 0 to 7), so the top at matched frequency lies about one code higher (see the vco-tail-recentring note).
   * - 31
     - 27
     - Amplitudes were read before the oscillator settled: at ss, 8 ns after the start, code 0 read +0.33% over fallback and at 20 ns +0.89%.
     - medium
     - Every amplitude the vco bench reads, decides on or reports waits until its per-cycle slope stays under 0.05% a nanosecond over every 3 ns window. A segment that has not settled is lengthened, up to 96 ns, and the bench fails beyond that.
     - The vco bench prints settle_ns (20.6 / 31.5 / 29.5 ns in runs V7T, V6S and V6F) and row vco_tail_gain judges settled figures.
   * - 32
     - 28
     - The ss calibration was a knife-edge: the fallback amplitude sat 0.09 mV above a DAC level, and a ladder shifted by under a step made the rule pick code 0, 1, 2 or 3. The other benches ran at hand-copied codes that nothing compared with the calibration.
     - high
     - Case 30's top makes the choice robust. The vco bench compares its calibration (cur, tail code, mode, final band within one code) with model/presets.py, and a preset that cannot be found is an error.
     - Row vco_preset at every corner (1 / 1 / 1 in runs V7T, V6S and V6F). The presets are cur 6, tail 3, band 10 at tt, cur 7, tail 3, band 5 at ss and cur 1, tail 3, band 16 at ff.
   * - 33
     - 29
     - Stress missed the top supply and the tank's other loads: the tt codes at 1.89 V put 2.009 V gate to substrate on the varactor, and at ff the comparator's detector saw 2.014 V from vdd to the tank's trough below vss.
     - high
     - vco.stress_v covers every kit device with a terminal on the tank or behind a capacitor from it (the VCO, the comparator's detector and common-mode network, the divider's clock pairs). The detector followers sit under an lvt cascode. The varactor's top tap is 0.70 vdd. The top comparator level (code 97) is set from the stress point at 1.89 V, 1.827 V of amplitude at ss and −40 °C.
     - Row vco_stress: 1.825 / 1.721 / 1.917 V in runs V7T, V6S and V6F. The amp bench prints the comparator's own worst terminal voltage with a 1.95 V stand-in tank at 1.89 V and −40 °C (1.946 / 1.945 / 1.937 V, commit 138e8d8), whose worst devices are the StrongARM and latch nodes at strobe edges.
   * - 34
     - 30
     - The comparator was never judged, and the vco bench calibrated on the design ladder. At ss the measured fine step was 2.23 mV against 3.98 mV, and a trip moved 28 mV between a two- and a three-strobe wait.
     - high
     - The detector's hold node is pulled down after each decision and recharges before the next strobe, so every decision sees the present amplitude. The vco bench calibrates on trips it measures on the transistor comparator (measure_trips).
     - Rows amp_fine_step (0.2726 / 0.2777 / 0.2725%) and amp_step_error (0.0485 / 0.0506 / 0.0465%) at every corner (amp bench, commit 138e8d8). The vco bench prints the trips it used.
   * - 35
     - 31
     - A comparator stuck low overstressed the core: at ff calibration raised cur to 7, found L_fb = 0, failed every tail code and ended in fallback at cur 7 with the outputs enabled, 2.113 V against a 1.890 V top level.
     - high
     - A comparator check at cur 0 in fallback before the current step: level 0 must trip and the top level must not. A failed check, L_fb = 0 or a stress trip with cur already 0 is a fault that leaves cur 0, fallback and cal_fail set, with the outputs off until run is cleared.
     - cocotb cases comparator_stuck_low, comparator_stuck_high (both at ff) and fallback_level_zero (logic bench run L6).
   * - 36
     - 32
     - Register overrides bypassed the stress rule: cur 7 written with cur_override in lock at ff took the amplitude to 2.238 V with out_en high, and an override cleared after calibration applied unchecked codes.
     - high
     - The override bits and values are taken only while run is low. When run rises an override cur is the ceiling of the current step, and the stress checks lower it as usual.
     - cocotb cases override_in_lock, override_in_calibration, override_at_start_tt and override_at_start_ff (run L6).
   * - 37
     - 33
     - The sequencer hung in HOLD when fb_clk stopped during a loss, since the loss flag clears only on fb_clk edges.
     - medium
     - A stopped fb_clk seen in HOLD resets the fb domain through its reset synchroniser and restarts from step 1.
     - cocotb cases lor_vco_stopped (left HOLD 8 cycles after the return and locked again) and lor_vco_dead (left HOLD, then the comparator check ended in the fault) in run L6.
   * - 38
     - 42
     - The cocotb calibration cases ran on amplitude curves that the circuit no longer had, and asserted fixed codes.
     - medium
     - The corner files are generated by model/logic_curves.py (make logic-cases) from the vco bench's curves runs (make curves), and the cases assert the outcome of a reference of the rule on the same curves and levels.
     - Logic bench rows logic_bench and logic_cases; the generated files name the run they come from.
   * - 39
     - 44
     - The core current and the noise estimate were not what the circuit does: cur 7 drew 4.12 mA at tt against 5.2 mA by design with the mirror in triode, and the estimate left out the mirror, the bias, flicker and the tank's loads.
     - medium
     - The ISF estimate adds the tail mirror at the cycle's bias points, the bias current's noise, flicker through the ISF's dc term and each network on the tank. The isf bench meters the core's supply and prints the figure of merit against the limit of the tank's loaded Q. The mirror base grew to 28 units so that cur 0 clears level 0 at ss.
     - isf bench: figure of merit 188.13 / 185.74 / 190.59 dBc/Hz, an estimate, with an excess noise factor of 7.46 / 7.81 / 7.27 dB against the loaded Q (commit 4e25433). The vco bench prints the core current at each cur code. The mirror still sits at its knee at the top codes (4.040 and 4.129 mA at cur 6 and 7 at tt) and ss calibration ends on cur 7, listed as tail_source_headroom with three attempts.
   * - 40
     - 47
     - A stress trip at the final band repeated step 4 with both 2048-cycle counts, which took cold start to about 120 µs.
     - medium
     - The top level is tested at the band the re-step ends on, before the long counts. A trip lowers cur by one code at that band without repeating a count.
     - cocotb case final_band_trip (cold start 91.6 µs in run L6) and row cold_start.
   * - 41
     - 48
     - Stress after calibration had no bound: with the tt codes held, a supply rising to 1.89 V took the stress from 1.884 to 1.992 V, and cooling raises the coil's Q by up to 14% of amplitude.
     - high
     - In lock the logic strobes the top level every 1024 cycles and lowers cur by one code on a trip. The vco bench takes each corner's codes to 1.89 V and −40 °C and applies that rule.
     - Row vco_stress_drift: 1.907 / 1.931 / 1.914 V after the rule, ending on cur 2 / 4 / 1 (runs V7T, V6S and V6F), and the cocotb case amplitude_drift_in_lock (+14%). Lowering cur in lock steps the tail mirror hard (see the vco-cur-step note), listed as vco_cur_step.
   * - 42
     - 34
     - model_agreement measured the step runs' start, not the model: a tt run with no step drifted 17 ps over 24 cycles, and the figure read 17% where the model was within about 2%.
     - high
     - Both whole transistor runs last 25 reference cycles from the same start, and the model is compared with half their difference, which cancels the drift they share. No settle precedes the step (case 53).
     - Row model_agreement: 5.10 / 1.28 / 3.15% (tt / ss / ff) (run C8).
   * - 43
     - 35
     - The lock rows judged a settling run that had not settled: it stopped at 1.2 µs on a zero of 0.88 µs, so the last 20 cycles read the slow tail, and at ss a static offset cancelled part of it.
     - high
     - The settling run lasts 3.6 µs after the pump is enabled. Its last 20 cycles give the largest error, the static error as its own figure, and the drift of their mean from the 20 cycles before.
     - Rows lock_typical, lock_corners (0.35 / 9.37 / 1.14 ps) and lock_settled (0.45 / 0.53 / 0.37 ps), with the static error -0.18 / -9.02 / -1.09 ps (run C8).
   * - 44
     - 36
     - The worst relock (4.44 µs at ss) came from a PFD that was not re-armed: at the reference's return dn was still set from the last feedback edge, so each feedback edge paired with the next reference edge and the loop slipped a period.
     - medium
     - The PFD is held in reset while cp_en is low, by a set-only flop that is cleared by cp_en or pd and set on the reference's falling edge. The sampled model releases at the same instant and carries vctrl's leakage over the hold.
     - Row relock: 3.35 / 3.18 / 3.20 µs, the worst of 32 return phases and of returns with fb 0.5 to 4 ns late (run C8). A return about half a period off takes about 3 µs, because the pull-in is limited by the pump window's headroom; no return slips a cycle (model-relock-return-phase note).
   * - 45
     - 37
     - The pins broke the DQS use: at ss the converters' skew had σ 0.67 ps but ck0 to ck90 at the pins σ 4.69 ps, and duty ran from 45.96 to 52.91%, because the gated buffers' clock path was near minimum size.
     - high
     - The clock path of each gated buffer is one large NAND (10.08 µm series nfets, a 12 µm clock pfet) and one inverter of 10 and 19 µm, with the latch's output inverter sized for the NAND's wide input.
     - Rows pin_skew (mean less and plus 3σ −3.32 and +2.96 ps) and pin_duty (49.15 and 50.65%), 30 samples at ss (run C8); gate_pulse 49.91 / 49.37 / 49.80%.
   * - 46
     - 38
     - The converters drew 11.6 of the 28.9 mW at tt against a budget of 2.2 mW.
     - medium
     - The pins were sized first. The converters keep the preamplifier current that quad_skew needs, and their output stage grew to 6 and 16.4 µm to centre the duty. The power bench meters each block's supply.
     - Row power_typical: 30.72 mW at tt with the converters at 12.40 mW (power bench by block, run C8).
   * - 47
     - 39
     - pd leaked when fast and hot: 66.9 µA at ff and 105 °C in the review, 108.4 µA in run C5 once the comparator's resistor-biased detector was added.
     - medium
     - pd clamps the tank to vss through two 1 µm nfets, so the nfet pair and the comparator's detector and replica turn off. The VCO's bias header and the bias block's divider switches are hvt, and the converters clamp both output gates low.
     - Row pd_current_hot: 41.64 µA at ff and 105 °C (pd bench after the operating-point fix of the pd-varactor-cosh note; run C8 stopped on that error), with the VCO's lvt tail mirror the largest share (15.5 µA).
   * - 48
     - 40
     - vctrl missed vmid at ss and −40 °C: 141.7 mV off at 2.56 µs through a hold gate of about 130 kΩ, and the bench read 4967 ns from a crossing in the start transient.
     - medium
     - The hold gate is an lvt pair of 20 and 40 µm (under 0.3 kΩ at every corner) and the vmid follower runs at 40 µA. The bias bench closes the hold at 100 ns, reads vctrl against the divider node that the follower copies, and fails when vctrl never settles within 10 mV.
     - Rows vmid_settle (1513 / 2172 / 1052 ns) and vmid_settle_cold (1515 ns at ss and −40 °C) (run C8).
   * - 49
     - 41
     - The spur figure followed the bench's start: the cycle it read sat 4.2 ps from zero charge, and ff moved between −68.5 and −76.3 dBc from run to run.
     - low
     - Each compared cycle's complex 100 MHz line is fitted against its offset, and the spur is read at the fitted zero-charge offset.
     - Row ref_spur: −106.8 / −105.3 / −109.2 dBc (run C8).
   * - 50
     - 43
     - The bandwidth held only at the nominal lock point: KVCO drooped from 45.4 to 31.9 MHz/V over the upper half of the window at tt.
     - high
     - The model bench measures KVCO and vctrl's load at five points over vmid ± 0.35 V and prints the least and greatest bandwidth and the greatest peaking. The varactor gained a fourth slice on a tap at 0.77 vdd, and C1 grew to 25 pF for the peaking at the low-KVCO end.
     - Rows bandwidth_window_low (1.533 / 1.049 / 1.774 MHz), bandwidth_window_high (2.439 / 2.471 / 2.375 MHz) and peaking_window (0.961 / 0.911 / 1.305 dB) (run C8). bandwidth_window_low is missed at ss and stands in the pending list with three attempts (loop-lock-window and vco-kvco-window notes).
   * - 51
     - 45
     - Cutting the converters to the plan's 2.2 mW fails quad_skew and the pin rows, since the pins cannot beat the converters.
     - high
     - The converters keep their current. One cut was tried (a 0.68 kΩ tail with 1.6 kΩ loads, 1.1 mW less), which left quad_skew 0.24 ps from its limit and was not kept (conv-current-cut note).
     - Rows quad_skew (−2.77 and +2.52 ps at 3σ), pin_skew and pin_duty (run C8), and the power bench by block.
   * - 52
     - 46
     - A PFD released on a reference rising edge brings back case 44 when fb returns about 1 ns late after a long loss.
     - high
     - The release lands on the reference's falling edge, half a period from both rising edges, and the model releases there too.
     - Row relock, whose sweep includes returns with fb 0.5, 1, 2, 3 and 4 ns late (3.10 / 2.68 / 2.98 µs at the worst late return, run C8).
   * - 53
     - 49
     - A 100 ns settle before each step and a second vco run would have taken CI to about 192 CPU-minutes or more.
     - medium
     - No settle before the step, two equal 25-cycle runs, and the drift scenario inside the vco bench.
     - Each bench prints its CPU seconds. Run C8 took 174.7 CPU-minutes of sign-off in 24 minutes 8 seconds on 8 cores.
   * - 54
     - 62
     - Run C13's 13,366 CPU seconds would take about 111 minutes on two cores with perfect packing, and the ff loop bench reran both of its step runs without KLU (1,184 s for one of them).
     - high
     - The tank starts from its operating point by a current pulse, and the oscillator decks of the ISF code run on the default solver. The loop bench starts its step runs first, and the bench time limits are at least twice their wall time on a slow day.
     - The loop bench prints reruns_without_klu: 0 at every corner in runs LP2 to LP4 and C15, 2 at tt in run LT1, 1 at ss in run C16 and 0 / 3 / 1 in run J1, so the overflow is not removed on every machine (pending list, vco_cosh_reruns). Every time limit is more than twice its bench's wall time in runs C15 and C16. The sign-off took 14,053 CPU seconds in C16 (18,118 in C15 on a loaded machine), over 10,800 s, and the two-core run J1 took 132 minutes, over 105 (pending list, signoff_cpu).
   * - 55
     - 68
     - The CPU budget did not close. The named cuts leave about 189 CPU-minutes against 150, before the flow, the faults and the new rows.
     - high
     - A table of caps per bench that adds up to 180 CPU-minutes, each cut named.
     - README, Tests, gives each bench's CPU seconds in run C16 against its cap. The loop bench cannot meet its cap while model_agreement holds the step runs at 25 cycles (loop-step-length note) and a longer time step moves its lock point (loop-step-cpu note), and the fault that reaches the model reruns the model bench at three corners (pending list, signoff_cpu).
   * - 56
     - —
     - At ss, 1.71 V and -40 °C, nfet followers gave bank switches 0.79 V of gate; bands with bit 3 or 4 on did not start.
     - high
     - Native followers, fed only while their bit is on.
     - Row vco_start_cold.
   * - 57
     - —
     - The README showed bias_startup met, timed against the copy's own current; from a fast supply ramp the bias reaches its currents after 1000 ns at tt and ss.
     - medium
     - The README reports it unmet.
     - Pending list, bias_startup_figure.
   * - 58
     - —
     - An in-lock top-level trip stepped cur 4 to 3 at tt, 226 ps beyond the ramp, dropping lock; at ff it faulted the outputs off.
     - high
     - The trip sets amp_high; no code changes.
     - Row vco_inlock_trip; cocotb drift cases, tt and ff.

The same review also saw smaller faults, which are mended. The README gave a stale final band, and doc/blocks.md the pd current of the first loop. Three silent fallbacks (presets, corner and comparator levels) now stop with an error. The loop bench read the divider's delay from the last rising edge of ck0_raw, one VCO period short, and now follows the TSPC stages to the falling edge on which the divider acts (748 / 1007 / 561 ps in run C8). The model and loop benches fitted vctrl's load in two ways, and both now use one fit, in which the VCO alone is the varactor branch and the pump's load joins C2 at the crossover.
