# Control logic

The control logic is SystemVerilog in rtl/, one module a file, with montail_ctrl as its top. Two clocks of 100 MHz run it. ref_clk runs the sequencer, band search, amplitude calibration, lock detector and registers. fb_clk runs the frequency counter, the loss-of-reference detector and the power-down drain, so that something keeps running when the reference stops. Every output drives a port of the analog top of the same name.

## Modules

| module | clock | contents |
|---|---|---|
| montail_ctrl | both | top: resets, input synchronisers, override muxes, the pump and output gating |
| sequencer | ref_clk | steps 1 to 6, hold after a loss of reference, lock timeout |
| band_search | ref_clk | binary search in fallback, re-step and long counts in the chosen mode |
| freq_counter | both | fb_clk counter, snapshots by toggle handshake, 256- and 2048-cycle windows |
| amp_cal | ref_clk | core current, fallback level, tail code and stress check |
| amp_decide | ref_clk | one comparator decision: 16-cycle wait, majority of three strobes |
| lock_detect | ref_clk | 64 consecutive near samples to lock, 4 misses in 64 to drop |
| lor_detect | both | reference toggle watched on both fb_clk edges, the loss flag and its clearing |
| stop_ctrl | both | pd after a stop, timed on fb_clk |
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

The top has one parameter, STRESS_LEVEL, the amp_level code of the stress-safe top level. It is 109, the comparator's STRESS_CODE, and the logic bench fails when the two differ.

## Registers

| addr | name | bits | access |
|---|---|---|---|
| 0 | CTRL | 0 run, 1 out_enable, 2 force_fallback, 3 band_override, 4 tail_override, 5 cur_override | read, write |
| 1 | BAND | 4:0 band (override value on write, the band in use on read) | read, write |
| 2 | TAIL | 2:0 tail code, 3 fallback (read only), 6:4 cur code | read, write |
| 3 | STATUS | 0 lock, 1 lor, 2 cal_done, 3 cal_fail, 7:4 sequencer state | read |
| 4 | COUNT low | 7:0 of the last frequency count; reading it latches the high byte | read |
| 5 | COUNT high | 15:8 as latched by the last read of address 4 | read |

Every register resets to zero, except the BAND and TAIL override values (band 16, tail code 4, cur 0). A read is any cycle with reg_addr set and reg_wr low. The overrides replace the calibrated codes at the outputs and are meant for test only, since the calibration does not see them.

## Start-up sequence

Setting run starts the sequencer, and clearing it stops it from any state. The state codes below are the ones STATUS reads.

| code | state | what happens |
|---|---|---|
| 0 | idle | run low |
| 1 | power | step 1: fallback, band 16, tail code 4, cur 0, vctrl held, pump off, 256 cycles |
| 2 | search | step 2: binary band search in fallback |
| 3 | calibrate | step 3: core current, fallback level, tail code, stress check |
| 4 | final | step 4: re-step and long counts in the chosen mode |
| 5 | check | step 4: stress check at the final band |
| 6 | lock_wait | step 5: vctrl released, pump on, waiting for lock, 4096-cycle timeout |
| 7 | locked | step 6: out_en follows out_enable |
| 8 | hold | reference lost: codes kept, pump off |

Every restart (lock timeout, a loss before step 4 has finished) goes through power. An assertion in montail_ctrl reports every cycle of states 2 to 5 with vctrl_hold low or cp_en high, and both benches fail on such a report.

Band search counts fb_clk over 256 reference cycles after a 16-cycle wait and compares the count with 256. A higher band code lowers the frequency, so the search keeps a bit while the count reaches 256. Step 4 repeats 256-cycle counts in the chosen mode, stepping one band towards the target each time, until the error changes sign, for at most four steps and never past band 0 or 31. It then counts that band over 2048 cycles, counts the neighbour that the error points to, and keeps the nearer.

Calibration works on the majority of three strobes, each read four cycles after its strobe, after a 16-cycle wait:
- Core current: fallback cleared, tail code 4, cur raised from 0 while the amplitude stays under STRESS_LEVEL. The last code under it is kept.
- Fallback level: fallback set, the highest level that the fallback amplitude exceeds, by a 7-bit binary search (L_fb).
- Tail code: fallback cleared, codes 0 to 7 tested at L_fb + 1. The middle of the longest passing run is chosen (the lower middle for an even run). With no passing code, or with L_fb + 1 above 127, fallback is set and cal_fail raised.
- Stress check: the chosen mode against STRESS_LEVEL. A trip lowers cur by one and repeats the fallback level and tail code steps, at most seven times in all.

The same stress check runs at the final band. A trip there lowers cur, repeats the calibration from the fallback level, and then steps the band again. A trip with cur already at 0, or after the seventh retry, ends the calibration with cal_fail set.

## Lock and loss of reference

Lock needs 64 consecutive near samples. In lock, 4 misses within a window of 64 samples drop it, and the sequencer returns to lock_wait with a fresh timeout.

Each reference edge toggles a flop, and the fb_clk domain samples that toggle on both of its edges. A period counts as empty only when neither sampler saw a change, because a sampler sitting on the reference edge can miss two toggles in a row when the frequency steps (see the note "Loss of reference flagged with the reference present"). Out of lock a loss is two empty periods in a row. In lock the falling fb_clk edge sits half a period from every reference edge, so the toggle is compared there without a synchroniser and one missing edge sets the flag half a period later.

The flag gates cp_en and out_en directly, since the ref_clk domain stops with the reference. When the reference returns, the ref_clk domain sees the flag and the sequencer enters hold. The flag clears once the ref_clk domain has counted 16 reference cycles and the fb_clk domain has seen 16 periods in a row with a toggle. The second condition matters when the reference stops again during the count, which freezes the ref_clk side's count. A loss before step 4 has finished restarts from power. A loss after it keeps band, tail code and cur and returns to lock_wait.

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
| loss flag into cp_en, out_en | fb_clk | outputs | AND with ref_clk flops, no flop |

## Testbench

The cocotb bench (tests/logic/ctrl_cases.py, with tests/logic/harness.py) closes the RTL around model/plant.py, which advances the analog top one reference cycle at a time. The plant reads the outputs at the falling reference edge and drives ref_clk, fb_clk, amp_ok and near as timed edges. While vctrl is held, it counts VCO cycles at the band's frequency itself, and once vctrl is released, the sampled loop of model/pll.py gives the fb_clk edges, vctrl and near. The amplitude comes from each corner's curves over cur and tail code, the comparator decision from the levels of model/comparator.py with 1 mV rms of seeded noise added at each strobe.

The corner files tests/cases/logic_tt.json, logic_ss.json and logic_ff.json hold the following. Only the anchor points are measured. The shape of the curves between them is our own assumption, and the bench uses them as test inputs, not as predictions.
- Band tables, 1/f² linear between the frequencies of bands 0, 16 and 31 at tt ("VCO", Results at typical) and of bands 0 and 31 at ss and ff ("VCO", Corners), in both modes.
- KVCO from the first loop at tt (59.2 MHz/V) and from "VCO", Corners at ss and ff (56.3 and 55.0 MHz/V) and the pump current of the first loop scaled with vdd. R, C1, C2, the reset pulse and the divider delay are the plan's values.
- Tail code 4 amplitude against cur, linear through points of the VCO bench (schematic, near 3.2 GHz, vctrl at vmid, run by hand on 2026-12-22): tt 1.543 V at cur 4 and 1.590 V at cur 5, ss 1.386 V at cur 7, ff 1.845 V at cur 2 and 1.952 V at cur 4.
- Gain of the best tail code over fallback rising with cur to the figures of the design review of the first loop (case 11): +4.0% (tt), +1.4% (ss) and +5.9% (ff). At tt and ss, codes 3 and 4 are on top. At ff the top is at codes 5 and 6, with code 4 5.6% lower, because the review found code 4 off tune at ff (case 23).
- A copy of the comparator's levels(vdd) and STRESS_CODE as of 2026-12-22 00:38. The bench itself takes both from model/comparator.py at run time.

## Results

Run L5 is `signoff sim` of the logic and reset benches at tt on 2026-12-22 between 02:09 and 02:11, with the two [[bench]] entries of the sign-off configuration in a private configuration. It is the RTL around the model, and no figure is from transistors.

| case | checks | result in run L5 |
|---|---|---|
| coldstart_tt, _ss, _ff | lock within 100 us, pd defined after 16 reset cycles, no hold, the stress level kept, tail mode, band next to the nearest | pass. 74.2, 74.7 and 83.1 us. Tail codes 3, 3 and 5, cur 7, 7 and 0 |
| coldstart_ss_low_gain | the ss curves with the best code only 0.69% over fallback at cur 7 (the VCO bench's ss figure of 2026-12-22 02:00): a tail code on the top of the curve | pass. Tail code 3, cur 7, 74.7 us |
| calibration_no_pass | tail 3% under fallback at every code: fallback, cal_fail in STATUS, TAIL reads fallback | pass |
| calibration_ff_final_band_trip | ff curves 8% lower, tail mode 75 MHz below fallback, 1% more amplitude a band code lower: a trip at the final band, a second band step, final setting under the stress level | pass. cur 2 at the first check, 1 at the second, band 10 |
| band_restep | tail mode 60 MHz above fallback: final band the nearest in tail mode, at most four steps | pass. Band 13 after search, 15 after step 4 |
| band_half_step | 3.2 GHz half a step plus one 2048-cycle count from band 13: band 14 chosen | pass |
| lor_each_step | 30-cycle loss in power, search, calibrate, final, lock_wait and locked: one hold, restart from power before step 4 ends, codes held after it, pump and out_en off during the loss | pass. Relock 3.45 and 3.52 us |
| lor_interrupted_return | in lock, 20 cycles lost, 5 back, 20 lost again: one hold, the flag cleared no sooner than 16 cycles after the last return, codes held | pass. Flag cleared after 17 cycles, relock 3.45 us |
| relock_phase_sweep | 20-cycle loss at 16 return phases: one hold each, band unchanged, relock under 5 us | pass. Worst 3.52 us |
| lock_refused | near held low for 4200 pumped cycles: the 4096-cycle timeout restarts from power, hold and pump checked throughout, lock on the retry | pass |
| vco_fast, vctrl_clamped | VCO 60 MHz fast once pumped, or vctrl held at vdd - 0.35 V: no lock, the timeout restarts from power | pass. Longest run of near samples 4 and 0 |
| count_readback | COUNT read back to back over two whole starts: no pair outside the counter's own values | pass. 6086 pairs over 16 updates, none torn |
| stop_sequence | run cleared in lock: at least 8 fb_clk edges from out_en falling to pd rising, then run set again: a second cold start with no hold | pass. 10 edges, second lock after 71.7 us |
| reset_during_lor | reset with the reference lost: pd after at least 8 fb_clk edges, out_en low | pass. 10 edges |
| reset_vco_stopped, stop_vco_stopped | reset or stop with fb_clk stopped: pd high within three reference cycles | pass |

The bench ran 19 cases with no failure in 67.9 CPU seconds. Icarus prints a failed RTL assertion and runs on, so the bench also reads the simulation log and adds a failed case when the step rule's assertion fired. It did not fire. Two more cases, coldstart_model and relock_model, serve the model bench through run_model_cases() with its fitted corner, and the logic bench leaves them out.

The reset test (tests/logic/reset_tb.sv) holds rst_n low with every input but the clocks unknown, releases it with the inputs known, runs 3000 cycles after setting run with random amp_ok and near, then resets again with the inputs unknown. It samples every output at each falling reference edge, from the 16th cycle of the power-on reset. In run L5 it took 3161 samples and found no unknown output (9 unknown outputs before the 16th cycle, all pd). It used 0.28 CPU seconds, and the bench fails if the RTL's assertion fires.

Yosys with read_slang (`synth -top montail_ctrl` and `check -assert`, 2026-12-22) maps montail_ctrl to 1750 generic cells, 326 of them flops, with no latch, and slang reports no error or warning.

## Not covered

- A reset with both clocks stopped cannot raise pd, as above.
- The plant ignores the 2 MHz that each tail code moves the frequency. Its amplitude curves do not depend on the band, except through the band gain of the trip case.
- The OpenROAD flow and its slack are not part of this work.
