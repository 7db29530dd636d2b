import json
import os
from pathlib import Path

import cocotb
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer

from harness import (CALIBRATE, CHECK, COUNT_HIGH, COUNT_LOW, CTRL, FINAL, HOLD, LOCK_WAIT, LOCKED, OUT_ENABLE,
                     PERIOD_PS, POWER, RUN, SEARCH, STATE_NAMES, STATUS, TAIL, Bench, CaseFailure, corner_file,
                     environment_corner)
from model.plant import load_corner

NOISE_V = 1e-3              # comparator input noise, rms
COLDSTART_LIMIT = 20_000    # reference cycles
TARGET_HZ = 3.2e9


def check(condition, message):
    if not condition:
        raise CaseFailure(message)


def report(dut, message):
    dut._log.info(message)


def save_figures(**values):
    folder = os.environ.get("LOGIC_OUT")
    if not folder:
        return
    path = Path(folder) / "model_cases.json"
    figures = json.loads(path.read_text()) if path.exists() else {}
    figures.update(values)
    path.write_text(json.dumps(figures, indent=1) + "\n")


# COMMON STEPS

async def power_on(bench, out_enable=True):
    await bench.start()
    await bench.reset()
    await bench_write(bench, CTRL, RUN | (OUT_ENABLE if out_enable else 0))


async def bench_write(bench, addr, data):
    task = cocotb.start_soon(bench.bus_cycle(addr, data, True))
    while not task.done():
        await bench.run_cycles(1)
    return task.result()


async def bench_read(bench, addr):
    task = cocotb.start_soon(bench.bus_cycle(addr, 0, False))
    while not task.done():
        await bench.run_cycles(1)
    return task.result()


async def cold_start(bench, limit=COLDSTART_LIMIT):
    start = bench.cycle
    taken = await bench.until(lambda row: row["out_en"] == 1, limit)
    check(taken is not None, f"no lock within {limit} reference cycles, state {bench.state()}")
    return (bench.cycle - start) * PERIOD_PS * 1e-6


def amplitude(bench, row):
    return bench.plant.amplitude(row)


def stress_level(bench):
    return bench.plant.levels[bench.stress_code]


def states(bench, since=0):
    """Sequencer states in order of entry."""
    order = []
    for row in bench.trace[since:]:
        if not order or order[-1] != row["state"]:
            order.append(row["state"])
    return order


def spans(bench, since=0):
    """Each visit of a state and its cycles, in order."""
    visits = []
    for row in bench.trace[since:]:
        if visits and visits[-1][0] == row["state"]:
            visits[-1][1] += 1
        else:
            visits.append([row["state"], 1])
    return visits


def durations(bench, since=0):
    return " ".join(f"{STATE_NAMES[state]} {count * PERIOD_PS * 1e-6:.1f}" for state, count in spans(bench, since))


def assert_search_rule(bench, since=0):
    for row in bench.trace[since:]:
        if row["state"] in (SEARCH, CALIBRATE, FINAL, CHECK):
            check(row["vctrl_hold"] == 1 and row["cp_en"] == 0,
                  f"cycle {row['cycle']}: state {row['state']} with vctrl_hold {row['vctrl_hold']} cp_en {row['cp_en']}")


def nearest_band(corner, mode):
    table = corner.bands(mode)
    return min(range(32), key=lambda code: abs(table[code] - TARGET_HZ))


async def check_cold_start(dut, name):
    corner = load_corner(corner_file(name))
    bench = Bench(dut, corner, noise_v=NOISE_V)
    await power_on(bench)
    took = await cold_start(bench)
    row = bench.trace[-1]
    mode = "fallback" if row["fallback"] else "tail"
    level = stress_level(bench)
    amp = amplitude(bench, row)
    report(dut, f"{name}: lock after {took:.1f} us, band {row['band']}, {mode}, tail {row['tail']}, cur {row['cur']}, "
                f"amplitude {amp:.4f} V against the stress level {level:.4f} V; {durations(bench)}")
    assert_search_rule(bench)
    check(all(row["pd_raw"] in (0, 1) for row in bench.trace[16:]), "pd unknown after 16 cycles of reset")
    check(HOLD not in states(bench), "a loss of reference was flagged with the reference present")
    check(took < 100, f"cold start took {took:.1f} us")
    check(amp < level, f"the chosen setting exceeds the stress level ({amp:.4f} V)")
    check(mode == "tail", "calibration ended in fallback")
    check(abs(row["band"] - nearest_band(corner, mode)) <= 1, f"band {row['band']} is not next to the nearest band")
    return bench, took


# COLD START AND CALIBRATION AT EACH CORNER

@cocotb.test()
async def coldstart_tt(dut):
    await check_cold_start(dut, "tt")


@cocotb.test()
async def coldstart_ss(dut):
    await check_cold_start(dut, "ss")


@cocotb.test()
async def coldstart_ss_low_gain(dut):
    """The ss curves with the best tail code only 0.69% over fallback at cur 7, the VCO bench's latest ss figure."""
    corner = load_corner(corner_file("ss"))
    gains = [-0.015 + (0.0069 + 0.015) * cur / 7 for cur in range(8)]
    corner.amp_fallback = [max(row) / (1 + gain) for row, gain in zip(corner.amp_tail, gains)]
    bench = Bench(dut, corner, noise_v=NOISE_V)
    await power_on(bench)
    took = await cold_start(bench)
    row = bench.trace[-1]
    report(dut, f"ss at +0.69%: lock after {took:.1f} us, fallback {row['fallback']}, tail {row['tail']}, "
                f"cur {row['cur']}")
    check(row["fallback"] == 0, "calibration ended in fallback")
    check(row["tail"] in (3, 4), f"tail code {row['tail']} is not on the top of the curve")


@cocotb.test()
async def coldstart_ff(dut):
    bench, _ = await check_cold_start(dut, "ff")
    highest = max(row["cur"] for row in bench.trace if row["state"] == CALIBRATE)
    check(bench.trace[-1]["cur"] < highest, "the ff stress check did not lower the core current")


async def locked_bench(dut, name="tt", **settings):
    bench = Bench(dut, load_corner(corner_file(name)), noise_v=NOISE_V, **settings)
    await power_on(bench)
    await cold_start(bench)
    return bench


# CALIBRATION

@cocotb.test()
async def calibration_no_pass(dut):
    corner = load_corner(corner_file("tt"))
    corner.amp_tail = [[amp * 0.97 for _ in range(8)] for amp in corner.amp_fallback]
    bench = Bench(dut, corner, noise_v=NOISE_V)
    await power_on(bench)
    await cold_start(bench)
    row = bench.trace[-1]
    status = await bench_read(bench, STATUS)
    tail = await bench_read(bench, TAIL)
    report(dut, f"no passing code: fallback {row['fallback']}, STATUS 0x{status:02x}, TAIL 0x{tail:02x}")
    check(row["fallback"] == 1, "calibration did not end in fallback")
    check(status & 0x08, "STATUS does not flag cal_fail")
    check(status & 0x04, "STATUS does not flag cal_done")
    check(tail & 0x08, "TAIL does not read fallback")
    check(amplitude(bench, row) < stress_level(bench), "fallback exceeds the stress level")
    check(abs(row["band"] - nearest_band(corner, "fallback")) <= 1, f"band {row['band']} is off the fallback table")


@cocotb.test()
async def calibration_ff_final_band_trip(dut):
    """The ff curves 8% lower, with tail mode 75 MHz below fallback, so the final band lies three codes down,
    where the amplitude is 1% a code higher."""
    corner = load_corner(corner_file("ff"))
    corner.amp_fallback = [amp * 0.92 for amp in corner.amp_fallback]
    corner.amp_tail = [[amp * 0.92 for amp in row] for row in corner.amp_tail]
    corner.bands_tail = [f - 75e6 for f in corner.bands_fallback]
    bench = Bench(dut, corner, noise_v=NOISE_V, band_gain=0.01)
    await power_on(bench)
    await cold_start(bench)
    row = bench.trace[-1]
    order = states(bench)
    checks = order.count(CHECK)
    curs = [r["cur"] for r in bench.trace if r["state"] == CHECK]
    amp = amplitude(bench, row)
    report(dut, f"ff trip: states {[STATE_NAMES[s] for s in order]}, cur at checks {sorted(set(curs), reverse=True)}, "
                f"band {row['band']}, amplitude {amp:.4f} V, stress level {stress_level(bench):.4f} V")
    check(HOLD not in order, "a loss of reference was flagged with the reference present")
    check(checks >= 2, "the stress check at the final band never tripped")
    check(order.index(CHECK) < len(order) - 1 and FINAL in order[order.index(CHECK):],
          "a trip at the final band did not step the band again")
    check(amp < stress_level(bench), f"the final setting exceeds the stress level ({amp:.4f} V)")
    check(row["fallback"] == 0, "calibration ended in fallback")
    assert_search_rule(bench)


@cocotb.test()
async def band_restep(dut):
    """Tail mode 60 MHz above fallback: the final band must move about two codes up from the search."""
    corner = load_corner(corner_file("tt"))
    corner.bands_tail = [f + 60e6 for f in corner.bands_fallback]
    bench = Bench(dut, corner, noise_v=NOISE_V)
    await power_on(bench)
    await cold_start(bench)
    searched = [r["band"] for r in bench.trace if r["state"] == CALIBRATE][-1]
    final_rows = [r["band"] for r in bench.trace if r["state"] == FINAL]
    moves = sum(1 for a, b in zip(final_rows, final_rows[1:]) if a != b)
    row = bench.trace[-1]
    report(dut, f"re-step: search band {searched}, final band {row['band']}, nearest tail band "
                f"{nearest_band(corner, 'tail')}, band moves in step 4: {moves}")
    check(row["band"] == nearest_band(corner, "tail"), "the final band is not the nearest in tail mode")
    check(row["band"] > searched, "the re-step did not move the band up")
    check(moves <= 5, "more than four re-steps and the neighbour")


@cocotb.test()
async def band_half_step(dut):
    """3.2 GHz half a band step plus one long count below band 13, so band 14 is the nearer by two counts."""
    corner = load_corner(corner_file("tt"))
    table = corner.bands_fallback
    offset = table[13] - (table[13] - table[14]) / 2 - 1.5625e6 - TARGET_HZ
    corner.bands_fallback = [f - offset for f in table]
    corner.bands_tail = list(corner.bands_fallback)
    bench = Bench(dut, corner, noise_v=NOISE_V)
    await power_on(bench)
    await cold_start(bench)
    row = bench.trace[-1]
    report(dut, f"half a step plus one count: band 13 at {corner.bands_tail[13] / 1e9:.5f} GHz, band 14 at "
                f"{corner.bands_tail[14] / 1e9:.5f} GHz, chose band {row['band']}")
    check(row["band"] == 14, f"band {row['band']} chosen, band 14 is nearer")


# LOSS OF REFERENCE

async def lose_reference(bench, cycles):
    start = len(bench.trace)
    bench.ref_present = False
    await bench.run_cycles(cycles)
    bench.ref_present = True
    return start


def check_frozen(bench, start, cycles, lock_before):
    # The pump is read at each cycle start, which in lock falls on the fb_clk falling edge that freezes it,
    # so the freeze half a period after the missing edge shows one cycle later. Out of lock it takes two empty
    # fb periods and the synchroniser.
    settle = 2 if lock_before else 4
    for row in bench.trace[start + settle:start + cycles]:
        check(row["cp_en"] == 0, f"cycle {row['cycle']}: the pump runs with the reference lost")
        check(row["out_en"] == 0, f"cycle {row['cycle']}: out_en is high with the reference lost")


@cocotb.test()
async def lor_each_step(dut):
    bench = Bench(dut, load_corner(corner_file("tt")), noise_v=NOISE_V)
    await power_on(bench)
    for target, delay in ((POWER, 100), (SEARCH, 150), (CALIBRATE, 200), (FINAL, 1000), (LOCK_WAIT, 20), (LOCKED, 100)):
        taken = await bench.until(lambda row: row["state"] == target, COLDSTART_LIMIT)
        check(taken is not None, f"state {STATE_NAMES[target]} never reached")
        await bench.run_cycles(delay)
        check(bench.state() == target, f"left {STATE_NAMES[target]} before the loss")
        held = {key: bench.trace[-1][key] for key in ("band", "tail", "cur", "fallback")}
        lock_before = bench.trace[-1]["lock"] == 1
        start = await lose_reference(bench, 30)
        check_frozen(bench, start, 30, lock_before)
        after = len(bench.trace)
        if target in (LOCK_WAIT, LOCKED):
            took = await bench.until(lambda row: row["out_en"] == 1, COLDSTART_LIMIT)
            check(took is not None, f"no relock after a loss in {STATE_NAMES[target]}")
            order = states(bench, start)
            check(order.count(HOLD) == 1 and POWER not in order, f"loss in {STATE_NAMES[target]}: states {order}")
            for key, value in held.items():
                check(bench.trace[-1][key] == value, f"loss in {STATE_NAMES[target]}: {key} changed")
            report(bench.dut, f"loss in {STATE_NAMES[target]}: held and relocked {took * PERIOD_PS * 1e-6:.2f} us "
                              f"after the return")
        else:
            taken = await bench.until(lambda row: row["state"] == POWER, 200)
            check(taken is not None, f"no restart after a loss in {STATE_NAMES[target]}")
            await bench.until(lambda row: row["state"] == SEARCH, 400)
            order = states(bench, start)
            check(order.count(HOLD) == 1 and POWER in order[order.index(HOLD):],
                  f"loss in {STATE_NAMES[target]} did not restart from step 1: {order}")
            report(bench.dut, f"loss in {STATE_NAMES[target]}: restarted from step 1")
        assert_search_rule(bench, after)


async def relock_sweep(bench, phases=16, loss=20):
    corner = bench.corner
    worst, shift, rows = 0.0, 0, []
    for index in range(phases):
        band = bench.trace[-1]["band"]
        start = await lose_reference(bench, loss)
        bench.plant.shift_phase(index / phases / corner.f_ref)
        back = len(bench.trace)
        took = await bench.until(lambda row: row["out_en"] == 1, COLDSTART_LIMIT)
        check(took is not None, f"no relock at return phase {index}/{phases}")
        holds = states(bench, start).count(HOLD)
        check(holds == 1, f"return phase {index}/{phases}: {holds} holds")
        check(POWER not in states(bench, start), f"return phase {index}/{phases}: restarted")
        relock_us = (len(bench.trace) - back) * PERIOD_PS * 1e-6
        rows.append(f"{index}/{phases}: {relock_us:.2f} us")
        worst = max(worst, relock_us)
        shift = max(shift, abs(bench.trace[-1]["band"] - band))
        await bench.run_cycles(50)
    report(bench.dut, "relock by return phase: " + ", ".join(rows))
    return worst, shift


@cocotb.test()
async def relock_phase_sweep(dut):
    bench = await locked_bench(dut)
    worst, shift = await relock_sweep(bench)
    check(worst < 5, f"relock took {worst:.2f} us")
    check(shift == 0, "the band moved across a loss")


@cocotb.test()
async def lor_interrupted_return(dut):
    """The reference comes back for 5 cycles, goes again, and returns: one hold, and the flag waits for 16 good
    cycles after the last return."""
    bench = await locked_bench(dut)
    held = {key: bench.trace[-1][key] for key in ("band", "tail", "cur", "fallback")}
    start = await lose_reference(bench, 20)
    await bench.run_cycles(5)
    await lose_reference(bench, 20)
    back = len(bench.trace)
    took = await bench.until(lambda row: row["out_en"] == 1, COLDSTART_LIMIT)
    check(took is not None, "no relock after the interrupted return")
    order = states(bench, start)
    flag = [row["lor_fb"] for row in bench.trace[back:]]
    cleared = flag.index(0) if 0 in flag else None
    report(dut, f"interrupted return: states {[STATE_NAMES[s] for s in order]}, flag cleared {cleared} cycles after "
                f"the last return, relock {took * PERIOD_PS * 1e-6:.2f} us")
    check(order.count(HOLD) == 1 and POWER not in order, f"states {order}")
    check(cleared is not None and cleared >= 16, f"the flag cleared {cleared} cycles after the last return")
    for key, value in held.items():
        check(bench.trace[-1][key] == value, f"{key} changed across the loss")


# LOCK

@cocotb.test()
async def lock_refused(dut):
    corner = load_corner(corner_file("tt"))
    bench = Bench(dut, corner, noise_v=NOISE_V, near_off=4200)
    await power_on(bench)
    await cold_start(bench, 2 * COLDSTART_LIMIT)
    order = states(bench)
    first = order.index(LOCK_WAIT)
    waited = next(count for state, count in spans(bench) if state == LOCK_WAIT)
    report(dut, f"refused lock: states {[STATE_NAMES[s] for s in order]}, first wait {waited} cycles")
    check(order[first + 1] == POWER, "the lock timeout did not restart from step 1")
    check(abs(waited - 4096) <= 2, f"the lock timeout took {waited} cycles")
    check(order[first + 1:].count(SEARCH) == 1 and order[-1] == LOCKED, "the retry did not run the whole start")
    assert_search_rule(bench)
    for row in bench.trace:
        if row["state"] == POWER:
            check(row["vctrl_hold"] == 1 and row["cp_en"] == 0, f"cycle {row['cycle']}: step 1 releases vctrl")


async def never_locks(dut, **settings):
    bench = Bench(dut, load_corner(corner_file("tt")), noise_v=NOISE_V, **settings)
    await power_on(bench)
    taken = await bench.until(lambda row: row["state"] == LOCK_WAIT, COLDSTART_LIMIT)
    check(taken is not None, "step 5 never reached")
    start = len(bench.trace)
    taken = await bench.until(lambda row: row["state"] == SEARCH, 6000)
    check(taken is not None, "no restart after the lock timeout")
    rows = bench.trace[start:]
    check(all(row["lock"] == 0 and row["out_en"] == 0 for row in rows), "lock asserted")
    check(POWER in states(bench, start), "the restart skipped step 1")
    assert_search_rule(bench, start)
    nears = max_run(bench, start)
    report(dut, f"no lock; longest run of lock-window samples {nears}")


def max_run(bench, start):
    longest = current = 0
    for row in bench.trace[start:]:
        current = current + 1 if row.get("near") else 0
        longest = max(longest, current)
    return longest


@cocotb.test()
async def vco_fast(dut):
    await never_locks(dut, fast_hz=60e6)


@cocotb.test()
async def vctrl_clamped(dut):
    corner = load_corner(corner_file("tt"))
    await never_locks(dut, vctrl_stuck=corner.vctrl_max)


# REGISTERS

async def read_count_pair(bench):
    dut = bench.dut
    await RisingEdge(dut.ref_clk)
    dut.reg_addr.value = COUNT_LOW
    await RisingEdge(dut.ref_clk)
    await ReadOnly()
    low = int(dut.reg_rdata.value)
    await Timer(1, unit="ps")
    dut.reg_addr.value = COUNT_HIGH
    await RisingEdge(dut.ref_clk)
    await ReadOnly()
    return int(dut.reg_rdata.value) << 8 | low


@cocotb.test()
async def count_readback(dut):
    # The first lock is refused, so that the counts of two whole starts are read.
    bench = Bench(dut, load_corner(corner_file("tt")), noise_v=NOISE_V, near_off=4200)
    history = []

    def remember(b, row):
        value = int(b.dut.u_counter.count.value)
        if not history or history[-1] != value:
            history.append(value)

    bench.hooks.append(remember)
    await power_on(bench)
    reads = []

    async def reader():
        while bench.entries.get(LOCK_WAIT, 0) < 2:
            reads.append(await read_count_pair(bench))

    task = cocotb.start_soon(reader())
    taken = await bench.until(lambda row: bench.entries.get(LOCK_WAIT, 0) == 2, 2 * COLDSTART_LIMIT)
    await bench.run_cycles(4)
    check(taken is not None and task.done(), "step 5 never reached")
    remember(bench, None)
    torn = [value for value in reads if value not in history]
    distinct = sorted(set(reads))
    report(dut, f"COUNT: {len(reads)} pairs read over {len(history) - 1} updates, {len(distinct)} distinct counts, "
                f"{len(torn)} torn")
    check(not torn, f"torn COUNT reads: {torn[:5]}")
    check(len(history) > 15 and len(distinct) >= 10, "too few count updates seen")
    check(any(value >= 0x100 for value in distinct) and any(value < 0x100 for value in distinct),
          "the counts never straddled 0x100")


# STOP AND RESET

class Watch:
    """fb_clk rising edges seen between the fall of a signal (out_en, or rst_n) and the rise of pd."""

    def __init__(self, bench, signal="out_en"):
        self.bench = bench
        self.signal = signal
        self.out_en_fall = self.pd_rise = None
        cocotb.start_soon(self.watch())

    async def watch(self):
        await FallingEdge(getattr(self.bench.dut, self.signal))
        self.out_en_fall = self.bench.fb_rises
        await RisingEdge(self.bench.dut.pd)
        self.pd_rise = self.bench.fb_rises

    def edges(self):
        if self.out_en_fall is None or self.pd_rise is None:
            return None
        return self.pd_rise - self.out_en_fall


@cocotb.test()
async def stop_sequence(dut):
    bench = await locked_bench(dut)
    watch = Watch(bench)
    await bench_write(bench, CTRL, 0)
    await bench.run_cycles(30)
    edges = watch.edges()
    report(dut, f"stop: {edges} fb_clk edges from out_en falling to pd rising")
    check(edges is not None, "out_en or pd never moved")
    check(edges >= 8, f"pd rose {edges} fb_clk cycles after out_en fell")
    check(bench.trace[-1]["pd_raw"] == 1, "pd is not high after the stop")

    # RESTART after the stop, with the fb_clk domain as the stop left it
    await bench.run_cycles(100)
    start = len(bench.trace)
    await bench_write(bench, CTRL, RUN | OUT_ENABLE)
    took = await cold_start(bench)
    report(dut, f"restart after the stop: lock after {took:.1f} us")
    check(HOLD not in states(bench, start), "the restart flagged a loss of reference")


@cocotb.test()
async def reset_during_lor(dut):
    bench = await locked_bench(dut)
    watch = Watch(bench, "rst_n")
    bench.ref_present = False
    await bench.run_cycles(5)
    dut.rst_n.value = 0
    await bench.run_cycles(30)
    edges = watch.edges()
    out_en = bench.trace[-1]["out_en"]
    report(dut, f"reset with the reference lost: {edges} fb_clk edges from rst_n falling to pd rising")
    check(out_en == 0, "out_en is high after the reset")
    check(edges is not None and edges >= 8, f"pd rose {edges} fb_clk cycles after out_en fell")
    check(bench.trace[-1]["pd_raw"] == 1, "pd is not high after the reset")


async def stop_with_vco_stopped(dut, by_reset):
    bench = await locked_bench(dut)
    bench.plant.vco_dead = True
    await bench.run_cycles(5)
    if by_reset:
        dut.rst_n.value = 0
        await bench.run_cycles(3)
    else:
        await bench_write(bench, CTRL, 0)
        await bench.run_cycles(1)
    pd = bench.trace[-1]["pd_raw"]
    report(dut, f"{'reset' if by_reset else 'stop'} with the VCO stopped: pd {pd}")
    check(pd == 1, "pd did not rise with fb_clk stopped")


@cocotb.test()
async def reset_vco_stopped(dut):
    await stop_with_vco_stopped(dut, by_reset=True)


@cocotb.test()
async def stop_vco_stopped(dut):
    await stop_with_vco_stopped(dut, by_reset=False)


# MODEL CASES (run by the model bench with its fitted corner)

@cocotb.test()
async def coldstart_model(dut):
    corner = environment_corner("tt")
    bench = Bench(dut, corner, noise_v=NOISE_V)
    await power_on(bench)
    took = await cold_start(bench)
    save_figures(coldstart_us=round(took, 2), coldstart_band=bench.trace[-1]["band"])
    report(dut, f"model corner {corner.name}: cold start {took:.1f} us")


@cocotb.test()
async def relock_model(dut):
    corner = environment_corner("tt")
    bench = Bench(dut, corner, noise_v=NOISE_V)
    await power_on(bench)
    await cold_start(bench)
    worst, shift = await relock_sweep(bench)
    save_figures(relock_us=round(worst, 3), relock_band_shift=shift)
