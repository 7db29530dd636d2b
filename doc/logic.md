# Control logic

The control logic is SystemVerilog in rtl/, one module a file, with montail_ctrl as its top. Two clocks of 100 MHz run it. ref_clk runs the sequencer, band search, amplitude calibration, lock detector and registers. fb_clk runs the frequency counter, the loss-of-reference detector and the power-down drain, so that something keeps running when the reference stops. Every output drives a port of the analog top of the same name.

## Modules

| module | clock | contents |
|---|---|---|
| montail_ctrl | both | top: resets, input synchronisers, the pump and output gating |
| sequencer | ref_clk | steps 1 to 6, hold after a loss of reference, the fault state, lock timeout |
| band_search | ref_clk | binary search in fallback, re-step and long counts in the chosen mode, band override |
| freq_counter | both | fb_clk counter, snapshots by toggle handshake, 256- and 2048-cycle windows |
| amp_cal | ref_clk | comparator check, core current, fallback level, tail code, stress check, top-level check at the final band, the top-level flag in lock, overrides of cur, tail code and mode |
| amp_decide | ref_clk | one comparator decision: 16-cycle wait, majority of three strobes |
| lock_detect | ref_clk | 64 consecutive near samples to lock, 4 misses in 64 to drop |
| lor_detect | both | reference toggle watched on both fb_clk edges, the loss flag and its clearing |
| stop_ctrl | both | pd after a stop, timed on fb_clk, and the fb_clk watch |
| regs | ref_clk | register block |
| sync2, reset_sync | one each | two-flop synchroniser, reset with synchronous release |

## Ports

| port | direction | meaning |
|---|---|---|
| ref_clk, fb_clk | in | reference, and the feedback divider's output |
| rst_n | in | asynchronous reset, active low |
| amp_ok, near | in | comparator decision, lock-window sample (both synchronised inside) |
| reg_addr[2:0], reg_wdata[7:0], reg_wr | in | register bus, ref_clk domain |
| reg_rdata[7:0] | out | read data, registered, one cycle after the address |
| band[4:0], tail[2:0], cur[2:0], fallback | out | VCO codes |
| cp_en, vctrl_hold | out | pump enable, vctrl tie to vmid |
| amp_strobe, amp_level[6:0] | out | comparator clock and threshold code |
| out_en, pd | out | gated-output enable, power-down |

The top has one parameter, STRESS_LEVEL, the amp_level code of the top (stress-safe) level. It is 97, the comparator's STRESS_CODE, and the logic bench fails when the two differ. If the comparator's code changes, only the parameter's value changes.

## Registers

| addr | name | bits | access |
|---|---|---|---|
| 0 | CTRL | 0 run, 1 out_enable, 2 force_fallback, 3 band_override, 4 tail_override, 5 cur_override | read, write |
| 1 | BAND | 4:0 band (override value on write, the band in use on read) | read, write |
| 2 | TAIL | 2:0 tail code, 3 fallback (read only), 6:4 cur code, 7 amp_high (read only) | read, write |
| 3 | STATUS | 0 lock, 1 lor, 2 cal_done, 3 cal_fail, 7:4 sequencer state | read |
| 4 | COUNT low | 7:0 of the last frequency count; reading it latches the high byte | read |
| 5 | COUNT high | 15:8 as latched by the last read of address 4 | read |

Every register resets to zero, except the BAND and TAIL override values (band 16, tail code 4, cur 0). A read is any cycle with reg_addr set and reg_wr low. The override bits of CTRL and the values in BAND and TAIL are written only while run reads low. A write while run is high changes run and out_enable alone, so a single write can set the overrides together with run.

## Start-up sequence

Setting run starts the sequencer, and clearing it stops it from any state. The state codes below are the ones STATUS reads.

| code | state | what happens |
|---|---|---|
| 0 | idle | run low |
| 1 | power | step 1: fallback, band 16, tail code 4, cur 0, vctrl held, pump off, 256 cycles |
| 2 | search | step 2: binary band search in fallback |
| 3 | calibrate | step 3: comparator check, core current, fallback level, tail code, stress check |
| 4 | final | step 4: re-step with 256-cycle counts in the chosen mode |
| 5 | check | step 4: top level at the re-step band |
| 6 | count | step 4: long counts of the band and its neighbour |
| 7 | lock_wait | step 5: vctrl released, pump on, waiting for lock, 4096-cycle timeout |
| 8 | locked | step 6: out_en follows out_enable, top level strobed every 1024 cycles, a trip flagged in amp_high |
| 9 | hold | reference lost: codes kept, pump off |
| 10 | fault | comparator or stress fault: cur 0, fallback, outputs off until run is cleared |

Every restart (lock timeout, a loss before step 4 has finished, a stopped fb_clk in hold) goes through power. An assertion in montail_ctrl reports every cycle of states 2 to 6 with vctrl_hold low or cp_en high, a second one reports a fault with out_en high, cur above 0 or fallback low, and a third a change of any VCO code between two cycles with out_en high. Both benches fail on such a report.

Band search counts fb_clk over 256 reference cycles after a 16-cycle wait and compares the count with 256. A higher band code lowers the frequency, so the search keeps a bit while the count reaches 256. Step 4 repeats 256-cycle counts in the chosen mode, stepping one band towards the target each time, until the error changes sign, for at most four steps and never past band 0 or 31. After the top-level check it counts that band over 2048 cycles, counts the neighbour that the error points to, and keeps the nearer.

## Amplitude calibration and the top level

Every comparator decision waits 16 cycles and takes the majority of three strobes, each read four cycles after its strobe. A decision takes 34 to 36 cycles. Calibration runs these steps at the search band:
- Comparator check: in fallback at cur 0, level 0 must trip and STRESS_LEVEL must not.
- Core current: fallback cleared, tail code 4, cur raised from 0 while the amplitude stays under STRESS_LEVEL. The last code under it is kept (cur 0 if cur 0 already trips).
- Fallback level: fallback set, the highest level that the fallback amplitude exceeds, by a 7-bit binary search (L_fb).
- Tail code: fallback cleared, codes 0 to 7 tested at L_fb + 1. The middle of the longest passing run is chosen (the first such run, and the lower middle for an even run). With no passing code, or with L_fb + 1 above 127, fallback is set and cal_fail raised.
- Stress check: the chosen mode against STRESS_LEVEL. A trip lowers cur by one and repeats the fallback level and tail code steps, at most seven times in all.

Step 4 then tests the chosen mode against STRESS_LEVEL at the band the re-step ends on, before the long counts. A trip lowers cur by one code at that band and tests again, without repeating any count, so each trip costs one decision (0.35 us).

In lock the top level is strobed every 1024 cycles, counted from the entry to locked. A trip sets amp_high, which reads as bit 7 of TAIL (STATUS has no bit left) and clears when the next calibration starts, and changes no code. No VCO code changes while out_en is high: on transistors a one-code cur step at the calibrated codes moves the VCO's edges by tens to hundreds of ps within 40 ns, beyond its frequency step, and in the loop that drops lock (see the note on the in-lock cur step).

## Faults

The following are faults:
- a failed comparator check,
- a fallback level of 0 (level 0 tripped at cur 0, so the comparator or its detector is broken),
- a stress trip in step 3 with cur already 0 or after the seventh retry,
- a trip at the final band with cur already 0.

A fault sets cur to 0, fallback, tail code 4, cal_fail and cal_done, and the sequencer parks in the fault state with vctrl held and the pump off. out_en stays low, and both the state and the out_en gate look at the fault. Only clearing run, or a reset, leaves the fault. A fault is told apart from a calibration with no passing tail code by the state field of STATUS. In the second case cal_fail is set as well, but the PLL runs in fallback and locks with its outputs enabled.

## Overrides

The overrides take effect only when run rises, because they can be written only while run is low, and they enter the start at the points where the rule makes its choices:
- cur_override makes the cur value the ceiling of the core current step. The step still raises cur from 0 and stops at the first code that trips, so an override code over the top level is never applied, and the stress checks that follow lower it as they would a calibrated code.
- tail_override replaces the chosen tail code, in tail mode. The tail code search still runs but does not set cal_fail.
- force_fallback selects fallback as the mode, with the tail code of the search (or the override).
- band_override replaces the band search and the re-step and long counts of step 4 with the band value. The top level is still tested at that band.

Writing cur 7 and every override in lock therefore changes nothing until the next start, and the codes the overrides set are checked against the top level like calibrated ones.

## Lock and loss of reference

Lock needs 64 consecutive near samples. In lock, 4 misses within a window of 64 samples drop it, and the sequencer returns to lock_wait with a fresh timeout.

Each reference edge toggles a flop, and the fb_clk domain samples that toggle on both of its edges. A period counts as empty only when neither sampler saw a change, because a sampler sitting on the reference edge can miss two toggles in a row when the frequency steps (see the note "Loss of reference flagged with the reference present"). Out of lock a loss is two empty periods in a row. In lock the falling fb_clk edge sits half a period from every reference edge, so the toggle is compared there without a synchroniser and one missing edge sets the flag half a period later.

The flag gates cp_en and out_en directly, since the ref_clk domain stops with the reference. When the reference returns, the ref_clk domain sees the flag and the sequencer enters hold. The flag clears once the ref_clk domain has counted 16 reference cycles and the fb_clk domain has seen 16 periods in a row with a toggle. The second condition matters when the reference stops again during the count, which freezes the ref_clk side's count. A loss before step 4 has finished restarts from power. A loss after it keeps band, tail code and cur and returns to lock_wait.

The flag clears only on fb_clk edges, so a VCO that stops during a loss would keep the sequencer in hold. In hold the sequencer therefore watches fb_clk through stop_ctrl's watch (no fb_clk edge for two reference cycles). When it has stopped, the sequencer resets the fb_clk domain through its reset synchroniser, which clears the flag, and starts again from power. If the VCO does not start again, the comparator check finds no amplitude and the start ends in the fault.

## Stop and power-down

A stop (run cleared, or rst_n asserted) drops out_en at once. pd rises only after the stop has passed a two-flop synchroniser and eight more fb_clk edges, so the gated buffers close with the VCO still running. If fb_clk has not toggled for two reference cycles, pd rises at once, since no gate can pass a pulse then. The fb_clk side of this path and its watch in the ref_clk domain have no reset, so that reset reaches pd only through the drain.

Note that this leaves pd unknown in simulation until the drain fills, ten fb_clk edges into a power-on reset. In silicon pd powers up at either level, and while it is low the VCO runs and fills the drain. rst_n must therefore be held for at least 16 reference cycles at power-on. With both clocks stopped nothing in the logic can raise pd, and a reset in that state leaves pd where it was.

## Clock domain crossings

| signal | from | to | scheme |
|---|---|---|---|
| near, amp_ok | analog | ref_clk | sync2 |
| count request and acknowledge | ref_clk, fb_clk | the other | toggle handshake through sync2, the snapshot held stable while a request is open |
| reference toggle | ref_clk | fb_clk | sampled on both fb_clk edges, compared after a period (directly on the falling edge in lock) |
| loss flag | fb_clk | ref_clk | sync2 |
| in lock, flag clear request | ref_clk | fb_clk | two falling-edge flops |
| stop | ref_clk, rst_n | fb_clk | two flops, then the eight-stage drain |
| fb_clk activity | fb_clk | ref_clk | falling-edge toggle, three flops |
| fb_clk domain restart | ref_clk | fb_clk | a ref_clk flop ANDed into rst_n of the fb_clk reset_sync (asynchronous assertion, release on fb_clk) |
| loss flag into cp_en, out_en | fb_clk | outputs | AND with ref_clk flops, no flop |

## Testbench

The cocotb bench (tests/logic/ctrl_cases.py, with tests/logic/harness.py) closes the RTL around model/plant.py, which advances the analog top one reference cycle at a time. The plant reads the outputs at the falling reference edge and drives ref_clk, fb_clk, amp_ok and near as timed edges. While vctrl is held, it counts VCO cycles at the band's frequency itself, and once vctrl is released, the sampled loop of model/pll.py gives the fb_clk edges, vctrl and near. The amplitude comes from the corner's curves over cur and tail code, and the comparator decides against the corner's cmp_levels with 1 mV rms of seeded noise added at each strobe. The corner's stress_level_code must equal STRESS_CODE. A cur code that changes while the loop runs moves the VCO by the corner's cur_step_hz and its feedback edge by cur_step_kick_s for each code down, the settled frequency change and the edge deviation beyond its ramp that the transistor VCO showed for one code down from its calibrated codes.

The plant has these settings for the cases:

| setting | effect |
|---|---|
| band_gain, band_reference | fractional amplitude change per band code below the reference band |
| amp_stuck | amp_ok pinned at 0 or 1 |
| ramp_rate, ramp_limit, ramp_after | amplitude scaled up by ramp_rate a cycle, to at most ramp_limit, once the pump has run ramp_after cycles |
| stop_vco(cycles) | the VCO stops (no fb_clk edges, no amplitude) and starts again after that many cycles, or never |
| vctrl_stuck, fast_hz, near_off | vctrl pinned, the VCO moved up, the lock window kept closed |

Calibration cases do not assert fixed codes. A Python reference of the rule (calibration_rule in model/logic_curves.py) runs on the plant's own curves and levels, at the search band and the re-step band that the RTL used, with every override the case set. A decision whose amplitude lies within 5 mV (5 sigma of the noise) of its level is taken both ways, and the RTL's codes at the first out_en must be one of the outcomes reached.

Two rules are checked in every new case. The first is that every setting whose amplitude is over the top level (widened by 5 mV) must be gone by the end of the step that made it. That is step 3's stress check for a setting made in calibration and step 4's check for one made in the re-step. In the long counts and in lock no code changes, so an amplitude over the top level there must instead have set amp_high by the first strobe in lock. Anywhere else it may last 48 cycles, one decision with margin. The second is that the sequencer must leave every hold within 64 cycles of the reference's return.

## Corner files

The corner files tests/cases/logic_tt.json, logic_ss.json and logic_ff.json are generated by model/logic_curves.py (`make logic-cases`) from the curves.json that `python3 -m model.vco_bench --curves` writes for each corner, the newest run of each corner under build/signoff being used. A file can also be named, as in `python3 -m model.logic_curves build/signoff/<run>/spec/vco/tt/curves.json`. The generated file holds:
- amp_fallback and amp_tail from the run, at its calibration band and vmid,
- both band tables at vmid, linear between the run's coverage at vctrl 0.35 V and vdd - 0.35 V (KVCO droops towards the top of the window, so the tables are an estimate to a few MHz),
- cmp_levels, the comparator's design levels scaled by the ratio of measured trip to design level, interpolated in code between the measured codes and held beyond them,
- vdd, vmid and the stress code from the run (the generator stops if the code is not STRESS_CODE),
- cur_step_hz and cur_step_kick_s from the run's cur step: the running oscillator settled at the calibrated codes at the final band's lock point, then cur one code lower, its edges compared with the old clock (0 where calibration ends on cur 0),
- the loop fields (pump, filter, KVCO, reset pulse, divider delay, vctrl_min and the varactor branch) kept from the file it replaces.

A "generated" header names the source file, its SHA-256 and time, the commit, the run's temperature and band, the trips, the vco bench's own calibration and the cur step. load_corner sets the header aside. The generator is also tested on a made-up curves file (tests/cases/logic_curves_made_up.json).

The committed files come from runs CV1, CV2 and CV3 (`signoff sim` of the configuration that `make curves` writes, at tt, ss and ff on 2026-12-25, each with its own --out folder, on the band bank with native followers; schematic with the extracted divider; 910 / 740 / 783 CPU seconds of bench and 749 / 725 / 843 of curves). The header's commit is the one the working tree stood on, which held the vco bench's cur step and trip decks uncommitted, with the logic's rule before the in-lock flag. Calibration there ends on cur 4, tail code 3 at band 9 (tt), cur 7, tail code 3 at band 5 (ss) and cur 0, tail code 3 at band 15 (ff). One cur code down from those codes at the lock point moves the VCO by +3.49 MHz and its edges by -260 ps once settled, with a peak of -226 ps beyond the ramp within 40 ns, at tt, and by +2.17 MHz and +2.3 ps at ss, where the top codes sit at the tail mirror's knee; at ff no lower code is left.

## Results

Run LG2 is `python3 -m model.logic_bench` in its own folder on 2026-12-25 at 03:21 UTC, on the working tree that became the commit of the in-lock flag, with the corner files of runs CV1 to CV3. It is the RTL around the model, and the amplitude curves, band tables, levels and cur step come from transistor runs. Run RS2 is `signoff sim signoff/montail.toml reset` on the same tree.

| case | checks | result in run LG2 |
|---|---|---|
| coldstart_tt, _ss, _ff | lock within 100 us, outcome of the rule, band next to the nearest, no hold, pd defined after 16 reset cycles | pass. 53.2, 74.4 and 73.1 us. tt cur 4, tail code 3, band 9; ss cur 7, tail code 3, band 5; ff cur 0, tail code 3, band 15 |
| coldstart_ss_low_gain | the ss curves with the best code only 0.69% over fallback at cur 7 | pass. cur 7, tail code 3, 74.4 us |
| calibration_no_pass | tail 3% under fallback at every code: fallback, cal_fail and cal_done in STATUS, TAIL reads fallback, outcome of the rule | pass. STATUS 0x8d, TAIL 0x7c |
| calibration_longest_run | tt curves with a top: codes 2 to 6 3 to 4% over fallback, code 0 passing alone, codes 1 and 7 2% under: tail code 4, the middle of the longest run, and the outcome of the rule | pass. cur 5, tail code 4, 52.7 us |
| final_band_trip | ff curves scaled so the best code crosses the top level between cur 3 and 4, tail mode 75 MHz below fallback, amplitude rising below the search band: a trip at the check, no part of step 4 repeated, lock within 100 us | pass. Band 11 at the check, cur 3 to 1, 59.3 us |
| band_restep, band_half_step | re-step to the nearest tail band in at most four steps, the nearer of two bands by the long counts | pass. Band 8 to 11, band 14 |
| comparator_stuck_low, _high | amp_ok stuck at ff: fault within one or two decisions of calibration, cur never above 0, out_en never high, STATUS state 10 with cal_fail and cal_done | pass. Fault after 36 and 70 cycles of calibration, STATUS 0xac |
| fallback_level_zero | fallback amplitude under level 0 above cur 0: fault, outputs off | pass |
| amplitude_drift_in_lock, _ff | amplitude up 14% over 60 us after lock at tt and at ff, the plant stepping the VCO as the transistors do if cur changes: lock and out_en held, no code change, the feedback edge within 1 ps from the ramp's start, amp_high read back from TAIL, and an amplitude over the top level in lock flagged by the first strobe | pass. No code change, the edge moved 0.001 ps, amplitude 212.5 mV (tt) and 144.9 mV (ff) over the top level at the end with amp_high set. On the RTL before the flag (run LD1, same corner files) the tt trip stepped cur 4 to 3, the edge moved 261 ps and lock and out_en dropped, and at ff the trip at cur 0 faulted the outputs off |
| override_in_lock | every override with cur 7, band 0 and tail code 7 written in lock at ff | pass. CTRL reads 0x03, codes unchanged, out_en held |
| override_in_calibration | the same writes during calibration at ff | pass. Outcome of the rule without overrides (cur 0, tail code 3) |
| override_at_start_tt, _ff | cur, tail code and band written with run low: band and tail code kept, cur under its ceiling, outcome of the rule; at tt, where calibration takes cur 4, cur 3 ends at 3 | pass. tt cur 3, tail code 2, 11.4 us. ff cur 7 taken to 0, tail code 6, 11.1 us |
| lor_each_step | 30-cycle loss in power, search, calibrate, final, count, lock_wait and locked: one hold, restart from power before step 4 ends, codes held after it | pass. Relock 2.17 and 1.11 us |
| lor_interrupted_return | 20 cycles lost, 5 back, 20 lost again: one hold, the flag cleared no sooner than 16 cycles after the last return | pass. 17 cycles, relock 0.96 us |
| relock_phase_sweep | 20-cycle loss at 16 return phases: band unchanged, relock under 5 us | pass. Worst 2.78 us |
| lor_vco_stopped | the VCO stops during a loss and starts 50 cycles after the return: hold left through power, lock again | pass. Hold left 8 cycles after the return, lock 54.1 us after it |
| lor_vco_dead | the VCO stops during a loss for good: hold left through power, fault | pass. Hold left after 8 cycles, fault 16.8 us after the return |
| lock_refused, vco_fast, vctrl_clamped | no lock: the 4096-cycle timeout restarts from power | pass |
| count_readback | COUNT read back to back over two starts: no torn pair | pass. 4800 pairs over 16 updates |
| stop_sequence, reset_during_lor | at least 8 fb_clk edges from out_en falling to pd rising, restart after the stop | pass. 10 edges, second lock after 52.9 us |
| reset_vco_stopped, stop_vco_stopped | pd high within three reference cycles with fb_clk stopped | pass |

The bench ran 31 cases with no failure in 65.5 CPU seconds. Icarus prints a failed RTL assertion and runs on, so the bench also reads the simulation log and adds a failed case when an assertion fired. None did. On the RTL before the flag, with the same corner files (run LD1), it failed amplitude_drift_in_lock and amplitude_drift_in_lock_ff as above, and override_at_start_tt, whose override of 5 was written for tt curves that calibrated to cur 7. Two more cases, coldstart_model and relock_model, serve the model bench through run_model_cases() with its fitted corner.

The reset test (tests/logic/reset_tb.sv) holds rst_n low with every input but the clocks unknown, releases it with the inputs known, runs 3000 cycles after setting run with random amp_ok and near, then resets again with the inputs unknown. It samples every output at each falling reference edge, from the 16th cycle of the power-on reset. In run RS2 it took 3161 samples and found no unknown output (9 unknown outputs before the 16th cycle, all pd), in 0.3 CPU seconds, and no assertion fired.

Yosys with read_slang (`synth -top montail_ctrl` and `check -assert`, run by hand on 2026-12-25 on the same tree as run LG2) maps montail_ctrl to 1952 generic cells, 348 of them flops, with no latch, and slang reports no error or warning.

## OpenROAD flow

flow/run.sh takes the logic through the stock OpenROAD-flow-scripts flow on sky130hd to a routed database, with the settings in flow/config.mk. Yosys reads rtl/*.sv as they are with its built-in read_slang. The block is placed at 30% utilisation with two sites of padding beside every cell, each clock gets its own tree, and the timing is repaired after the tree at the slow and fast library corners at once (flow/post_cts.tcl, which reads the constraints again with the tree built). Global routing leaves most of met1 and met2 to pin access (flow/fastroute.tcl), and the detailed router runs with seed 7. The flow writes only into the bench's run folder, or build/flow by hand (`make flow`).

The bench `flow` (model/flow_bench.py) runs the script, then opens the routed database in openroad (flow/report.tcl) and times it with the committed constraints:

| corner | Liberty | parasitics |
|---|---|---|
| slow | ss_100C_1v60 | OpenRCX with the kit's Calibre-fitted max rules |
| fast | ff_n40C_1v95 | OpenRCX with the min rules |

Both corners lie outside the PLL's 1.71 to 1.89 V. Cell and net delays are derated by 5%, early and late. The slack of each corner and check is the worst path of any group, so recovery and removal on the reset pins and the bounded crossings are included. The violations are the router's DRC markers, the nets that check_antennas flags and the signal nets left without wires, summed and each printed on its own line.

The constraints (flow/constraint.sdc):

| item | value |
|---|---|
| ref_clk, fb_clk | 10 ns, 0.2 ns setup and 0.05 ns hold uncertainty |
| register bus inputs | 0.3 to 3 ns after ref_clk |
| outputs | 3 ns before the next ref_clk edge, no hold |
| amp_ok, near, rst_n | zero delay on ref_clk, no hold check |
| ref_clk to fb_clk | 4 ns, clock latency left out, no hold check |
| fb_clk to ref_clk | 10 ns, clock latency left out, no hold check |

The 4 ns bound into the fb_clk domain comes from the loss detector, which reads the reference toggle on the falling fb_clk edge without a synchroniser. In lock that edge is half a period from the reference edge, and 1 ns is left for the two trees.

Run FL7 (`signoff sim signoff/montail.toml flow`, 2026-12-25 at 03:22 UTC, on the same tree as run LG2) gave the following on the routed layout:

| figure | result |
|---|---|
| violations (DRC, antenna, unrouted) | 0 (0, 0, 0) |
| setup slack, slow | 0.734 ns (vctrl_hold) |
| hold slack, slow | 0.279 ns (removal at a frequency counter synchroniser) |
| setup slack, fast | 3.343 ns |
| hold slack, fast | 0.095 ns (removal at a frequency counter synchroniser) |
| cells, fill and taps left out | 2,277 |
| their area | 21,600 µm² |

The tree has 39 buffers on ref_clk (284 sinks) and 9 on fb_clk (65 sinks), and the tree step added 38 dummy loads. The repair after the tree added 10 hold buffers. The bench took 144 s and 220 CPU seconds; the CPU time follows the machine's speed (see the flow-router-cpu note). An earlier version of the logic missed setup by 8.2 ns at the slow corner on the tail code choice, which was rewritten with the same function (flow-tail-choice-depth note).

## Not covered

- A reset with both clocks stopped cannot raise pd, as above.
- The plant ignores the 2 MHz that each tail code moves the VCO, and moves it for a cur change only in a running loop, by the one step measured at the calibrated codes for every code. Its amplitude curves do not depend on the band, except through band_gain.
- The long counts can end on the neighbour of the band that step 4 tested. Its amplitude is then seen only by the first strobe in lock, 1024 cycles after lock, which flags a trip and changes no code.
- The flow stops at the routed database. No GDS is written, and no DRC or LVS of the layout runs beyond the router's own checks.
