Design review
=============

The plan was reviewed before design work by readers who had no part in it and who saw only the specification and the plan. They worked concrete cases by hand and reported faults they could show. A second review of the plan, also by hand, added cases 11 to 14. The plan was changed for each case below, and the table names the test or run that covers it. Where that test does not exist yet, the table says so, and the case stands in the sign-off pending list.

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
