Design review
=============

The plan was reviewed before design work by readers who had no part in it and who saw only the specification and the plan. They worked concrete cases by hand and reported faults they could show. A second review of the plan, also by hand, added cases 11 to 14. A review of the first transistor loop, made on its netlists and waveforms with the shortest simulation that shows each case, added cases 15 to 25, and a hand review of the changed plan added cases 26 to 29. The plan was changed for each case below, and the table names the test or run that covers it. Where that test does not exist yet, the table says so, and the case stands in the sign-off pending list.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A pump current from a beta multiplier makes Icp·R vary as 1/(µR). Bandwidth reaches 3.0 to 3.5 MHz at ss and peaking 1.5 to 1.7 dB at ff, and the typical bandwidth was underestimated (1.35 to 1.44 fc, not 1.33).
     - high
     - Icp is vdd/4 across a res_high_po of the loop filter's type, so Icp·R follows the supply only. Loop re-centred at Icp 120 µA, R 44 kΩ, C1 20 pF, C2 0.31 pF, KVCO 55 MHz/V within ±10% over vmid ± 0.35 V.
     - Model bench bandwidth and peaking rows at every corner (not built yet). The bias block's reference is built this way, and the loop bench prints the KVCO at the lock point.
   * - 2
     - A lock window that sampled only up or dn after a delayed reference edge reads "near" every cycle when the feedback leads, because dn is reset by the reference edge first. A VCO 18 MHz fast would lock with 240 ps of error.
     - high
     - Two-sided window: up sampled at a delayed reference edge and dn at a delayed feedback edge, near only when both are low.
     - PFD block bench prints the window for both signs of error. The cocotb cases with the VCO fast and with vctrl clamped are not built yet.
   * - 3
     - A loss-of-reference detector that samples a reference toggle once per feedback cycle fires falsely as the phase slews during pull-in, relock or band search. The sequencer stops with the reference, so the hold state could not be entered, and the freeze charge was understated.
     - high
     - Loss after two empty feedback periods (one in lock), armed in every state. A loss aborts and repeats a count window, clears lock at once, and holds until 16 good reference cycles after the return. The model's relock includes about 0.1 V of pump charge before the freeze.
     - cocotb cases (return phase swept over a cycle, feedback 2% off during search, loss inside a count window) and the model relock rows. Not built yet.
   * - 4
     - A 512-cycle count with nearest-band decisions leaves the lock point up to 0.77 of a step from the centre (vmid ± 0.43 V at ss), where the varactor gain has drooped.
     - medium
     - Binary search with 256-cycle counts, then the chosen band and the neighbour the count points to over 2048 cycles. Staggered varactor slices hold KVCO within ±10% over vmid ± 0.35 V.
     - VCO bench (f at both ends of the pump window), a cocotb case half a step plus one count from a band centre, and the model cold start. Not built yet. The loop bench prints the preset vctrl and KVCO at tt.
   * - 5
     - A 3.5 mA core with a Q 11, 2 nH tank gives 1.97 V differential, which stresses each cross-coupled device beyond 1.95 V (2.03 V at Q 12).
     - medium
     - Core current 2.4 mA (about 1.35 V at Q 11, 1.48 V at Q 12).
     - VCO bench amplitude and stress in both modes at every corner. The VCO block bench prints amplitude at tt; the stress row is not built yet.
   * - 6
     - Beta-multiplier currents go as 1/(µR²). At the crossings of the specification's ranges they move by ×0.57 and ×1.76, halving the VCO amplitude or breaking the stress row, collapsing the CML swing and moving the bandwidth out of its window.
     - high
     - Block currents are mirrored from the V-to-I reference. The beta multiplier biases only amplifiers and starts the bias.
     - The bias block bench prints every output current at tt, ss and ff. The crossing runs (make crossings, doc/crossings.rst) are not built yet.
   * - 7
     - A comparator threshold from a divider of vdd does not track the tuned amplitude, which follows the tail current and the coil's Q. At ss every code passes, and at ff the window is within the comparator's offset.
     - medium
     - A 2-bit threshold DAC on a replica detector's reference. Calibration descends from the highest level and takes the middle of the longest passing run at the first level where any code passes, and falls back when no code passes at the lowest level.
     - The comparator bench prints each level's trip amplitude. Amplitude against tail code at every corner and the cocotb cases fed with ss- and ff-like curves are not built yet. See also case 11.
   * - 8
     - A lock timeout that restarted the search at step 2 with the pump on and vctrl free made every lockable band read 256, so the search drifted to a band that locks only at a rail.
     - medium
     - Every restart passes through step 1 (vctrl held, pump off), asserted in the RTL.
     - cocotb case in which the first lock is refused. Not built yet.
   * - 9
     - COUNT read as two bytes with no snapshot can straddle an update near 0x1FF/0x200.
     - medium
     - Reading the low byte latches the high byte.
     - cocotb register case reading back to back across many updates. Not built yet.
   * - 10
     - With a 2.85 to 3.55 GHz bank the top of the range at ss is only 2.8% above 3.28 GHz.
     - medium
     - Bank 2.80 to 3.60 GHz at typical (LSB about 21 fF).
     - VCO coverage rows at every corner. Not built yet. The VCO block bench prints the range at tt.
   * - 11
     - Comparator levels fixed to the typical amplitude cannot find the tuned tail code at ff, where the amplitude is about 1.3 times typical and every code passes the top level, and at tt a tail tank that no code tunes can pass at 60% without triggering fallback.
     - medium
     - Calibration measures every code against levels that reach well above the typical amplitude and takes the peak, and falls back unless the best code beats the fallback amplitude by a set margin. The jitter rows use the calibrated code.
     - Still open, listed as pending. The case holds for our first cut, and is worse: at tt the VCO block bench gives 1.16 V at band 16 for every tail code within 0.7% (the core is current-limited), so every code passes the 75% level and none passes 87%, and calibration would take the middle code with no peak to find. The comparator has the plan's four levels (trips at 60, 75, 87 and 100% of 1.35 V at tt) and the calibration logic is not built.
   * - 12
     - The band search runs in fallback. Clearing fallback for tail calibration raises the frequency, and one neighbour in step 4 cannot undo a shift of a band step or more, so lock times out and the restart repeats the same search.
     - medium
     - After tail calibration, step the band with 256-cycle counts until the count error changes sign, then run step 4. The model keeps separate frequency tables for tail mode and fallback.
     - Not built yet (logic and model), listed as pending. The VCO block bench at tt gives a shift from fallback to tail mode of -2.0 MHz at band 0, -4.4 MHz at band 13 and +15.6 MHz at band 31, at most 0.6 of a band step, so the failing case is smaller here than the review assumed, but the fix stays in the plan.
   * - 13
     - Power-down stops the clock that the output gates need to close, so a dying or restarting clock can pass runt pulses, and the synchroniser flops have no defined state at power-up.
     - medium
     - The gated buffer's synchroniser flops are held cleared while pd is high. On stop or reset the logic drops out_en, keeps the clock running until all four gates have closed, then raises pd.
     - The gate bench (in the sign-off configuration) holds en high while pd is high and sees no output edge and at most 12 mV on the synchroniser flops at tt, ss and ff. The stop sequence is part of the logic, which is not built yet, and is listed as pending.
   * - 14
     - A reference loss during tail calibration returns the sequencer to lock with an unfinished tail code and no fallback decision.
     - medium
     - Return to lock only if the final band step had finished before the loss, otherwise restart from power-up in fallback.
     - A logic case with a loss in each sequencer step. Not built yet, listed as pending.
   * - 15
     - The tail resonators cost amplitude. At 2.25 mA the core is current-limited, and at tt, band 16, tail mode gives 1.162 to 1.170 V over codes 0 to 7 against 1.231 V in fallback (4.9% below). Tail mode wins only in the voltage-limited regime, and no fixed current holds both the tail gain and the 1.95 V stress over the corners (ff reaches 1.951 V at 3.55 mA).
     - high
     - The core runs at the edge of the voltage-limited regime, with a 3-bit core-current trim (cur) that calibration sets under a stress-safe comparator level.
     - COVER15
   * - 16
     - The tail banks were centred by an AC test at the operating point, but in oscillation both resonators sit above 2f0 (NMOS tail 154 Ω at +47°, PMOS tail 65 Ω at +58° at code 4), the PMOS side at no code. Amplitude against code is flat within 1%, so no code can be picked from it.
     - high
     - Each bank is centred on the running 2f0 from a transient (phase of the tail node's 2f0 voltage against its current), and its range widened so the end codes detune the resonator well outside its bandwidth.
     - COVER16
   * - 17
     - The comparator's four levels (60 to 100% of the typical amplitude) cannot resolve a tail-over-fallback gain of 1 to 6%.
     - medium
     - A threshold DAC with a stress-safe top level. Calibration finds the fallback level first, tests each tail code one margin above it, takes the middle of the longest passing run, and falls back when none passes.
     - COVER17
   * - 18
     - Only ck0's converter drives the TSPC input, so ck0 lags the other phases by 4.0 / 4.8 / 3.6 ps (tt / ss / ff) at the converters and 5.7 / 7.1 / 4.7 ps at the pins without mismatch. The quad bench loaded every converter alike and read 0.00 ps, and a 3-sigma row about the mean cannot see a systematic skew.
     - high
     - All four converters carry the same load (a dummy TSPC input on ck90, ck180 and ck270), and the quad bench loads each with its real next stage. A nominal skew row joins the 3-sigma row.
     - COVER18
   * - 19
     - The pump's replica matching loop nearly oscillates: a 10 µA, 2 ns kick into the replica node rings at 38 MHz with damping 0.04 at ff (0.08 at tt, 0.13 to 0.17 at ss), worst mid-window, for about ten reference cycles.
     - high
     - At least 60° of phase margin in the replica loop over the pump window at every corner.
     - COVER19
   * - 20
     - pd does not power the converters down. Each biases itself at its trip point, so the PLL draws 1.47 / 1.23 / 2.05 mA (tt / ss / ff) with pd high and leaves mid-rail levels on the TSPC and gate inputs.
     - medium
     - pd switches in each converter stop its bias and clamp its output low. Every block together draws under 50 µA with pd high.
     - COVER20
   * - 21
     - C2 left out the VCO's load on vctrl (0.43 pF at 2.5 MHz, 0.35 pF at 10 MHz at tt), so C2 was about 0.7 pF, the third pole fell from 11.6 to about 5 MHz and the phase margin from 73° to about 65°.
     - medium
     - C2 is everything on vctrl, the varactor wells included. The drawn capacitor shrinks, and the model fits C2 from an AC run at each corner.
     - COVER21
   * - 22
     - The PFD's unit input inverters saw a 129 ps feedback edge and a 40 ps reference edge, so the dn path was 22 ps slower and the loop settled with the feedback about 25 ps early. The pump bench drove both inputs alike.
     - medium
     - Matched input stages whose delay does not depend on the edge rate. The pump bench feeds the feedback through the TSPC output stage and the reference through 50 Ω with 50 ps edges.
     - COVER22
   * - 23
     - The whole transistor lock run took 2,200 to 3,950 CPU seconds a corner with the stock ngspice, so CI took 41 to 66 minutes on 8 cores and would pass 120 minutes on 2.
     - high
     - The specification's two runs: a settling run with fitted behavioural oscillator and dividers, and transistor runs started in lock with a phase step of each sign. The full run is a make target.
     - COVER23
   * - 24
     - vmid came from 50 kΩ, so with C1 the hold settled in 1 to 2 µs and about 16% of a restart offset remained after step 1's 256 cycles.
     - low
     - vmid is buffered.
     - COVER24
   * - 25
     - The tt lock run went from -500 ps to -250 ps in ten cycles and overshot to +112 ps (22% of the step), where a pump loop with the measured Icp, KVCO, R, C1 and C2 predicts -172 to -205 ps and 9 to 10%. The transistor loop is slower at first and less damped than its block values predict.
     - medium
     - Find the cause before the model is fitted, mend it where it is a circuit fault, and let the model keep whatever dynamics the transistors show.
     - COVER25
   * - 26
     - Sixteen levels over 60 to 125% are about 3.6% apart near the top, against a tail gain of 1.4% at ss and 2.2 to 4.0% at tt. A tail code passes the fallback level plus one step only by chance, so most ss dice would end in cal_fail.
     - high
     - 4 coarse and 3 fine DAC bits, the fine step at most 0.3% of the amplitude. The fallback level is found to the fine step, and codes are tested one fine step above it.
     - COVER26
   * - 27
     - The levels follow vdd, so a top level at 1.31 times typical at ff let the current step stop about three codes too high (2.06 V). The current was set at code 4, off tune at ff, a cal_fail left fallback unchecked, and a fallback level at the top left no level for the margin.
     - high
     - The top level comes from ff's stress point. The chosen mode is checked against it after the tail step and again at the final band, lowering cur and repeating when it trips. The fallback level plus the margin is bounded by the DAC's top.
     - COVER27
   * - 28
     - The stop sequence counted reference cycles, so with the reference lost a reset never raised pd, and a power-on reset before the reference started hung the same way. Raising pd directly on reset would clear the gates mid-pulse.
     - medium
     - The wait counts fb_clk cycles in the feedback domain. Reset reaches pd only through the sequence, pd rises at once when fb_clk has stopped, and pd is high out of power-on reset.
     - COVER28
   * - 29
     - The two transistor runs take 18.5 to 20.4 CPU-minutes, which left 10 minutes of the 30-minute run limit for the settling run and a second copy of the model bench's ISF, noise and cocotb work.
     - medium
     - In loop mode the bench measures only what the loop needs, its runs go in parallel, and it sets its minutes and prints its CPU seconds.
     - COVER29
