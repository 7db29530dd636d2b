import json
import os
from pathlib import Path

import cocotb
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer

from harness import (BAND, BAND_OVERRIDE, CALIBRATE, CHECK, COUNT, COUNT_HIGH, COUNT_LOW, CTRL, CUR_OVERRIDE, FAULT,
                     FINAL, FORCE_FALLBACK, HOLD, LOCK_WAIT, LOCKED, OUT_ENABLE, PERIOD_PS, POWER, RUN, SEARCH,
                     STATE_NAMES, STATUS, TAIL, TAIL_OVERRIDE, Bench, CaseFailure, corner_file, environment_corner)
from model.logic_curves import (AMBIGUOUS_SIGMAS, FAULT as FAULT_OUTCOME, Outcome, calibration_outcomes,
                                calibration_rule)
from model.plant import load_corner

NOISE_V = 1e-3              # comparator input noise, rms
COLDSTART_LIMIT = 20_000    # reference cycles
TARGET_HZ = 3.2e9
DECISION = 48               # cycles from a code change to the decision that lowers it, with margin
WATCH = 1024                # cycles between top-level strobes in lock
PHASE_HELD = 1e-12          # s, the feedback edge's movement in lock that the drift cases allow
HOLD_LIMIT = 64             # cycles in hold with the reference back
RETURN_LATE = (0.5e-9, 1e-9, 2e-9, 3e-9, 4e-9)  # feedback behind the returning reference, model relock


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

async def power_on(bench, out_enable=True, overrides=0):
    await bench.start()
    await bench.reset()
    await bench_write(bench, CTRL, RUN | (OUT_ENABLE if out_enable else 0) | overrides)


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
    check(taken is not None, f"no lock within {limit} reference cycles, state {STATE_NAMES.get(bench.state())}")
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
        if row["state"] in (SEARCH, CALIBRATE, FINAL, CHECK, COUNT):
            check(row["vctrl_hold"] == 1 and row["cp_en"] == 0,
                  f"cycle {row['cycle']}: state {row['state']} with vctrl_hold {row['vctrl_hold']} "
                  f"cp_en {row['cp_en']}")


def nearest_band(corner, mode):
    table = corner.bands(mode)
    return min(range(32), key=lambda code: abs(table[code] - TARGET_HZ))


# AMPLITUDE AND HOLD RULES

def setting(row):
    return row["cur"], row["tail"], row["fallback"], row["band"]


def assert_top_kept(bench, since=0):
    """Every setting whose amplitude is over the top level is gone by the end of the step that set it: step 3's
    stress check or step 4's check at the re-step band; anywhere else it may last one decision. In the long
    counts and in lock no code changes, and an amplitude over the top level there sets amp_high by the first
    strobe in lock. The top level is widened by the comparator's noise, which no decision can resolve. Returns
    the highest amplitude against the top level (V) and the longest time a setting stayed over it (cycles)."""
    top = stress_level(bench) + AMBIGUOUS_SIGMAS * bench.plant.noise_v
    rows = bench.trace[since:]
    worst = max((row["amp"] for row in rows), default=0.0) - stress_level(bench)
    longest, start = 0, None

    def leaves(index, group):
        return next((k for k in range(index, len(rows)) if rows[k]["state"] not in group), len(rows))

    for index in range(len(rows) + 1):
        row = rows[index] if index < len(rows) else None
        over = row is not None and row["amp"] > top
        if start is not None and (not over or setting(row) != setting(rows[start])):
            first = rows[start]
            longest = max(longest, index - start)
            flagged = None
            if first["state"] == CALIBRATE:
                deadline = leaves(start, (CALIBRATE,))
            elif first["state"] in (FINAL, CHECK):
                deadline = leaves(start, (FINAL, CHECK))
            elif first["state"] in (COUNT, LOCK_WAIT, LOCKED):
                locked = next((k for k in range(start, len(rows)) if rows[k]["state"] == LOCKED), None)
                deadline = len(rows) if locked is None else max(start, locked) + WATCH + DECISION
                flagged = next((k for k in range(start, index) if rows[k]["amp_high"]), None)
            else:
                deadline = start + DECISION
            check(index <= deadline or (flagged is not None and flagged <= deadline),
                  f"cycle {first['cycle']}: amplitude {first['amp']:.4f} V over the top level at cur {first['cur']}, "
                  f"tail {first['tail']}, fallback {first['fallback']}, band {first['band']} for {index - start} "
                  f"cycles from {STATE_NAMES[first['state']]}, amp_high {'set' if flagged is not None else 'not set'}")
            start = None
        if over and start is None:
            start = index
    return worst, longest


def over_top(margin, held):
    return f"highest amplitude {margin * 1e3:+.1f} mV from the top level, a setting over it for {held} cycles"


def assert_hold_left(bench, since=0):
    """The sequencer leaves every hold within HOLD_LIMIT cycles of the reference's return."""
    back = 0
    for row in bench.trace[since:]:
        if row["state"] != HOLD or not row["ref"]:
            back = 0
            continue
        back += 1
        check(back <= HOLD_LIMIT, f"cycle {row['cycle']}: still in hold {back} cycles after the reference returned")


def last_visit(bench, state):
    """Index of the first row of the last visit of a state."""
    found = None
    for index, row in enumerate(bench.trace):
        if row["state"] == state and (index == 0 or bench.trace[index - 1]["state"] != state):
            found = index
    return found


def outcome_of(row):
    return Outcome(row["cur"], row["tail"], bool(row["fallback"]), bool(row["cal_fail"]), bool(row["fault"]))


def expected_outcomes(bench, **overrides):
    """The rule's outcomes on the plant's own curves and levels, at the bands the last start used."""
    plant = bench.plant
    search = bench.trace[last_visit(bench, CALIBRATE)]["band"]
    checked = last_visit(bench, CHECK)
    check_band = bench.trace[checked]["band"] if checked is not None else search

    def curve(cur, tail, fallback, band):
        return plant.amplitude({"pd": 0, "cur": cur, "tail": tail, "fallback": int(fallback), "band": band})

    return calibration_outcomes(curve, plant.levels, search, check_band, noise_v=plant.noise_v, **overrides)


def check_outcome(bench, row, **overrides):
    found = outcome_of(row)
    expected = expected_outcomes(bench, **overrides)
    check(found in expected, f"calibration ended at {found}, the rule gives {sorted(expected)}")
    return found


def describe(bench, row):
    mode = "fallback" if row["fallback"] else "tail"
    return (f"band {row['band']}, {mode}, tail {row['tail']}, cur {row['cur']}, amplitude {row['amp']:.4f} V, "
            f"top level {stress_level(bench):.4f} V")


async def check_cold_start(dut, name, corner=None):
    corner = corner or load_corner(corner_file(name))
    bench = Bench(dut, corner, noise_v=NOISE_V)
    await power_on(bench)
    took = await cold_start(bench)
    row = bench.trace[-1]
    found = check_outcome(bench, row)
    margin, held = assert_top_kept(bench)
    report(dut, f"{name}: lock after {took:.1f} us, {describe(bench, row)}, outcome {tuple(found)}, highest "
                f"amplitude {margin * 1e3:+.1f} mV from the top level; {durations(bench)}")
    assert_search_rule(bench)
    assert_hold_left(bench)
    check(all(row["pd_raw"] in (0, 1) for row in bench.trace[16:]), "pd unknown after 16 cycles of reset")
    check(HOLD not in states(bench), "a loss of reference was flagged with the reference present")
    check(took < 100, f"cold start took {took:.1f} us")
    mode = "fallback" if row["fallback"] else "tail"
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
    """The ss curves with the best tail code only 0.69% over fallback at cur 7."""
    corner = load_corner(corner_file("ss"))
    gains = [-0.015 + (0.0069 + 0.015) * cur / 7 for cur in range(8)]
    corner.amp_fallback = [max(row) / (1 + gain) for row, gain in zip(corner.amp_tail, gains)]
    await check_cold_start(dut, "ss at +0.69%", corner)


@cocotb.test()
async def coldstart_ff(dut):
    await check_cold_start(dut, "ff")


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
    check_outcome(bench, row)
    check(row["fallback"] == 1, "calibration did not end in fallback")
    check(status & 0x08, "STATUS does not flag cal_fail")
    check(status & 0x04, "STATUS does not flag cal_done")
    check(tail & 0x08, "TAIL does not read fallback")
    assert_top_kept(bench)
    check(abs(row["band"] - nearest_band(corner, "fallback")) <= 1, f"band {row['band']} is off the fallback table")


@cocotb.test()
async def calibration_longest_run(dut):
    """The tt curves with a top, as the tuned tail resonators give it: codes 2 to 6 are 3 to 4% over fallback,
    code 0 passes on its own and codes 1 and 7 are 2% under. The tail code must be 4, the middle of the
    longest run."""
    corner = load_corner(corner_file("tt"))
    gains = (1.03, 0.98, 1.03, 1.04, 1.04, 1.04, 1.03, 0.98)
    corner.amp_tail = [[amp * gain for gain in gains] for amp in corner.amp_fallback]
    bench = Bench(dut, corner, noise_v=NOISE_V)
    await power_on(bench)
    took = await cold_start(bench)
    row = bench.trace[-1]
    found = check_outcome(bench, row)
    margin, held = assert_top_kept(bench)
    report(dut, f"longest run: lock after {took:.1f} us, {describe(bench, row)}, outcome {tuple(found)}, "
                f"{over_top(margin, held)}")
    check(row["fallback"] == 0 and row["tail"] == 4, f"tail code {row['tail']}, fallback {row['fallback']}; "
                                                     "the middle of codes 2 to 6 is 4")
    assert_search_rule(bench)
    assert_hold_left(bench)


@cocotb.test()
async def final_band_trip(dut):
    """The ff curves scaled so that the best tail code crosses the top level between cur 3 and 4, and tail mode
    75 MHz below fallback, so that the re-step moves the band two or three codes down. There the amplitude is 3%
    or more over the top level."""
    corner = load_corner(corner_file("ff"))
    top = corner.cmp_levels[corner.stress_level_code]
    scale = top / ((max(corner.amp_tail[3]) + max(corner.amp_tail[4])) / 2)
    corner.amp_fallback = [amp * scale for amp in corner.amp_fallback]
    corner.amp_tail = [[amp * scale for amp in row] for row in corner.amp_tail]
    corner.bands_tail = [f - 75e6 for f in corner.bands_fallback]
    bench = Bench(dut, corner, noise_v=NOISE_V)

    def band_gain(b, row):
        # The amplitude rises with f from the search band, so that two codes down it is 3% over the top level.
        if row["state"] == FINAL and b.plant.band_gain == 0:
            b.plant.band_reference = row["band"]
            b.plant.band_gain = (1.03 * top / b.plant.amplitude(row) - 1) / 2

    bench.hooks.append(band_gain)
    await power_on(bench)
    took = await cold_start(bench)
    row = bench.trace[-1]
    order = states(bench)
    checks = [r for r in bench.trace if r["state"] == CHECK]
    trips = checks[0]["cur"] - checks[-1]["cur"]
    found = check_outcome(bench, row)
    margin, held = assert_top_kept(bench)
    report(dut, f"final band trip: lock after {took:.1f} us, states {[STATE_NAMES[s] for s in order]}, band "
                f"{checks[0]['band']} at the check, cur {checks[0]['cur']} to {checks[-1]['cur']}, "
                f"{describe(bench, row)}, outcome {tuple(found)}, {over_top(margin, held)}; {durations(bench)}")
    check(HOLD not in order, "a loss of reference was flagged with the reference present")
    check(trips >= 1, "the top level did not trip at the final band")
    check([order.count(state) for state in (FINAL, CHECK, COUNT)] == [1, 1, 1], "a trip repeated a part of step 4")
    check(took < 100, f"cold start took {took:.1f} us")
    assert_search_rule(bench)
    assert_hold_left(bench)


@cocotb.test()
async def band_restep(dut):
    """Tail mode 60 MHz above fallback: the final band must move about two codes up from the search."""
    corner = load_corner(corner_file("tt"))
    corner.bands_tail = [f + 60e6 for f in corner.bands_fallback]
    bench = Bench(dut, corner, noise_v=NOISE_V)
    await power_on(bench)
    await cold_start(bench)
    searched = [r["band"] for r in bench.trace if r["state"] == CALIBRATE][-1]
    final_rows = [r["band"] for r in bench.trace if r["state"] in (FINAL, CHECK, COUNT)]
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


# COMPARATOR FAULTS AND DRIFT

async def stuck_comparator(dut, level):
    corner = load_corner(corner_file("ff"))
    bench = Bench(dut, corner, noise_v=NOISE_V, amp_stuck=level)
    await power_on(bench)
    taken = await bench.until(lambda row: row["state"] == FAULT, COLDSTART_LIMIT)
    check(taken is not None, f"no fault with amp_ok stuck at {level}, state {STATE_NAMES.get(bench.state())}")
    # The comparator check comes first, so the fault follows one or two decisions into calibration.
    checked = len(bench.trace) - 1 - last_visit(bench, CALIBRATE)
    await bench.run_cycles(2 * WATCH)
    row = bench.trace[-1]
    status = await bench_read(bench, STATUS)
    highest = max(r["cur"] for r in bench.trace)
    expected = calibration_rule(lambda *decision: bool(level), row["band"], row["band"])
    margin, held = assert_top_kept(bench)
    report(dut, f"amp_ok stuck at {level}: fault after {taken * PERIOD_PS * 1e-6:.1f} us, {checked} cycles into "
                f"calibration, STATUS 0x{status:02x}, "
                f"highest cur {highest}, {describe(bench, row)}, {over_top(margin, held)}")
    check(expected == FAULT_OUTCOME, "the rule itself does not find the fault")
    check(outcome_of(row) == FAULT_OUTCOME, f"ended at {outcome_of(row)}, not the fault outcome")
    check(highest == 0, f"cur reached {highest} with a stuck comparator")
    check(checked <= (level + 1) * DECISION, f"the fault took {checked} cycles of calibration")
    check(all(r["out_en"] == 0 for r in bench.trace), "out_en rose with a stuck comparator")
    check(status >> 4 == FAULT and status & 0x0c == 0x0c, f"STATUS 0x{status:02x} does not show the fault")
    check(bench.state() == FAULT, "the sequencer left the fault")
    assert_hold_left(bench)


@cocotb.test()
async def comparator_stuck_low(dut):
    await stuck_comparator(dut, 0)


@cocotb.test()
async def comparator_stuck_high(dut):
    await stuck_comparator(dut, 1)


@cocotb.test()
async def fallback_level_zero(dut):
    """The tt fallback amplitude under level 0 at every cur but 0, as a detector that folds would read it: the
    fallback level search ends at 0, which is a fault."""
    corner = load_corner(corner_file("tt"))
    corner.amp_fallback = corner.amp_fallback[:1] + [0.5] * 7
    bench = Bench(dut, corner, noise_v=NOISE_V)
    await power_on(bench)
    taken = await bench.until(lambda row: row["state"] == FAULT, COLDSTART_LIMIT)
    check(taken is not None, f"no fault, state {STATE_NAMES.get(bench.state())}")
    await bench.run_cycles(100)
    row = bench.trace[-1]
    expected = expected_outcomes(bench)
    margin, held = assert_top_kept(bench)
    report(dut, f"fallback level 0: fault after {taken * PERIOD_PS * 1e-6:.1f} us, {describe(bench, row)}, "
                f"{over_top(margin, held)}")
    check(expected == {FAULT_OUTCOME}, f"the rule gives {sorted(expected)}")
    check(outcome_of(row) == FAULT_OUTCOME, f"ended at {outcome_of(row)}, not the fault outcome")
    check(all(r["out_en"] == 0 for r in bench.trace), "out_en rose")
    assert_hold_left(bench)


async def drift_in_lock(dut, name):
    """After lock the amplitude rises by 14% over 60 us (supply rising or the coil cooling), far faster than
    either can. The plant steps the VCO as the transistors do when cur changes in the running loop. Lock and
    out_en must hold, no code may change while out_en is high, the feedback edge may not move, and the trip
    must set amp_high."""
    limit, cycles, after = 0.14, 6000, 1000
    bench = await locked_bench(dut, name, ramp_rate=0.14 / 6000, ramp_limit=limit, ramp_after=after)
    locked_at = len(bench.trace)
    # The feedback edge is judged from the start of the ramp, 10 us after the pump started, when the loop has
    # settled from its acquisition.
    check(await bench.until(lambda r: bench.plant.pumped >= after, after) is not None, "the pump never ran")
    ramp_at = len(bench.trace)
    await bench.run_cycles(cycles + 2 * WATCH)
    row = bench.trace[-1]
    rows = bench.trace[locked_at:]
    scale = bench.plant.scale()
    changes = [(r["cycle"], setting(r)) for a, r in zip(rows, rows[1:]) if setting(r) != setting(a)]
    phases = [min(r["fb"], key=abs) for r in bench.trace[ramp_at:] if r["fb"]]
    moved = max(abs(phase - phases[0]) for phase in phases) if phases else None
    report(dut, f"{name} drift of +{(scale - 1) * 100:.1f}%: code changes {changes}, feedback edge moved "
                f"{moved * 1e12 if moved is not None else float('nan'):.3f} ps, lock "
                f"{min(r['lock'] for r in rows)}, out_en {min(r['out_en'] for r in rows)}, {describe(bench, row)}, "
                f"amplitude {(row['amp'] - stress_level(bench)) * 1e3:+.1f} mV from the top level")
    check(abs(scale - 1 - limit) < 1e-9, "the ramp did not finish")
    check(row["amp"] > stress_level(bench) + AMBIGUOUS_SIGMAS * bench.plant.noise_v,
          "the ramp never took the amplitude over the top level")
    check(row["state"] == LOCKED and all(r["lock"] == 1 and r["out_en"] == 1 for r in rows), "lock or out_en dropped")
    check(not changes, f"codes changed in lock with out_en high: {changes}")
    check(moved is not None and moved <= PHASE_HELD, f"the feedback edge moved {moved} s in lock")
    flagged = (await bench_read(bench, TAIL)) >> 7
    check(flagged == 1, "amp_high does not read 1 in TAIL after the trip")
    assert_top_kept(bench)
    assert_hold_left(bench)


@cocotb.test()
async def amplitude_drift_in_lock(dut):
    await drift_in_lock(dut, "tt")


@cocotb.test()
async def amplitude_drift_in_lock_ff(dut):
    await drift_in_lock(dut, "ff")


# OVERRIDES

OVERRIDES = CUR_OVERRIDE | TAIL_OVERRIDE | BAND_OVERRIDE | FORCE_FALLBACK


async def write_overrides(bench, cur=7, tail=7, band=0, control=RUN | OUT_ENABLE | OVERRIDES):
    await bench_write(bench, TAIL, cur << 4 | tail)
    await bench_write(bench, BAND, band)
    await bench_write(bench, CTRL, control)


@cocotb.test()
async def override_in_lock(dut):
    """Every override with cur 7 written in lock at ff: none takes effect while run is high."""
    bench = await locked_bench(dut, "ff")
    before = bench.trace[-1]
    since = len(bench.trace)
    await write_overrides(bench)
    await bench.run_cycles(2 * WATCH + DECISION)
    control = await bench_read(bench, CTRL)
    row = bench.trace[-1]
    margin, held = assert_top_kept(bench)
    report(dut, f"overrides in lock: CTRL 0x{control:02x}, {describe(bench, row)}, highest amplitude "
                f"{margin * 1e3:+.1f} mV from the top level")
    check(control == RUN | OUT_ENABLE, f"CTRL reads 0x{control:02x} after override writes in lock")
    check(setting(row) == setting(before), f"the codes moved from {setting(before)} to {setting(row)}")
    check(all(r["out_en"] == 1 for r in bench.trace[since:]), "out_en dropped")
    assert_hold_left(bench)


@cocotb.test()
async def override_in_calibration(dut):
    """The same writes during amplitude calibration at ff: the start ends where it would without them."""
    bench = Bench(dut, load_corner(corner_file("ff")), noise_v=NOISE_V)
    await power_on(bench)
    taken = await bench.until(lambda row: row["state"] == CALIBRATE, COLDSTART_LIMIT)
    check(taken is not None, "calibration never started")
    await bench.run_cycles(100)
    await write_overrides(bench)
    took = await cold_start(bench)
    control = await bench_read(bench, CTRL)
    row = bench.trace[-1]
    found = check_outcome(bench, row)
    margin, held = assert_top_kept(bench)
    report(dut, f"overrides in calibration: CTRL 0x{control:02x}, lock after {took:.1f} us more, "
                f"{describe(bench, row)}, outcome {tuple(found)}, {over_top(margin, held)}")
    check(control == RUN | OUT_ENABLE, f"CTRL reads 0x{control:02x} after override writes in calibration")
    assert_search_rule(bench)
    assert_hold_left(bench)


async def override_at_start(dut, name, cur, tail):
    """cur, tail code and the nearest tail band written with run low and taken when run rises. The override cur
    is the ceiling of the current step, and the band and tail code are kept."""
    corner = load_corner(corner_file(name))
    band = nearest_band(corner, "tail")
    bench = Bench(dut, corner, noise_v=NOISE_V)
    await bench.start()
    await bench.reset()
    await write_overrides(bench, cur=cur, tail=tail, band=band, control=CUR_OVERRIDE | TAIL_OVERRIDE | BAND_OVERRIDE)
    await bench_write(bench, CTRL, RUN | OUT_ENABLE | CUR_OVERRIDE | TAIL_OVERRIDE | BAND_OVERRIDE)
    took = await cold_start(bench)
    row = bench.trace[-1]
    found = check_outcome(bench, row, cur_override=cur, tail_override=tail)
    highest = max(r["cur"] for r in bench.trace)
    bands = {r["band"] for r in bench.trace if r["state"] in (CALIBRATE, FINAL, CHECK, COUNT, LOCK_WAIT, LOCKED)}
    margin, held = assert_top_kept(bench)
    report(dut, f"overrides cur {cur}, tail {tail}, band {band} at the start at {name}: lock after {took:.1f} us, "
                f"highest cur {highest}, bands {sorted(bands)}, {describe(bench, row)}, outcome {tuple(found)}, "
                f"{over_top(margin, held)}; {durations(bench)}")
    check(highest <= cur, f"cur reached {highest} over the override {cur}")
    check(bands == {band}, f"bands {sorted(bands)} used with band {band} overridden")
    check(row["tail"] == tail and row["fallback"] == 0, "the tail code override was not kept")
    check(took < 100, f"cold start took {took:.1f} us")
    assert_search_rule(bench)
    assert_hold_left(bench)
    return row


@cocotb.test()
async def override_at_start_tt(dut):
    """At tt calibration takes cur 4, so cur 3 must end at 3."""
    row = await override_at_start(dut, "tt", 3, 2)
    check(row["cur"] == 3, f"cur {row['cur']}, not the override 3")


@cocotb.test()
async def override_at_start_ff(dut):
    """At ff cur 7 would take the amplitude to 2.24 V, so the top level must hold it down."""
    await override_at_start(dut, "ff", 7, 6)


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
    for target, delay in ((POWER, 100), (SEARCH, 150), (CALIBRATE, 200), (FINAL, 100), (COUNT, 1000), (LOCK_WAIT, 20),
                          (LOCKED, 100)):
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


async def relock_sweep(bench, phases=16, loss=20, late=()):
    """Worst relock over return phases spread over the period, then over returns with the feedback edge the given
    times behind the reference edge."""
    corner = bench.corner
    worst, shift, rows = 0.0, 0, []
    returns = [(f"{index}/{phases}", index / phases / corner.f_ref, False) for index in range(phases)]
    returns += [(f"fb {lateness * 1e9:.1f} ns late", lateness, True) for lateness in late]
    for name, phase, absolute in returns:
        band = bench.trace[-1]["band"]
        start = await lose_reference(bench, loss)
        if absolute:
            check(bench.plant.loop is not None, f"return {name}: the loop is not running")
            phase -= bench.plant.loop.phase_s
        bench.plant.shift_phase(phase)
        back = len(bench.trace)
        took = await bench.until(lambda row: row["out_en"] == 1, COLDSTART_LIMIT)
        check(took is not None, f"no relock at return {name}")
        holds = states(bench, start).count(HOLD)
        check(holds == 1, f"return {name}: {holds} holds")
        check(POWER not in states(bench, start), f"return {name}: restarted")
        relock_us = (len(bench.trace) - back) * PERIOD_PS * 1e-6
        rows.append(f"{name}: {relock_us:.2f} us")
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


def hold_left(bench, back):
    """Cycles from the reference's return to the end of the hold that follows it."""
    rows = bench.trace
    entered = next((index for index in range(back, len(rows)) if rows[index]["state"] == HOLD), None)
    check(entered is not None, "no hold after the return")
    left = next((index for index in range(entered, len(rows)) if rows[index]["state"] != HOLD), None)
    check(left is not None, "the sequencer never left hold")
    return left - back


async def stop_during_loss(bench, revive):
    """In lock, the reference goes and the VCO stops 5 cycles later. The VCO starts again revive cycles after the
    reference returns (never when None)."""
    held = len(bench.trace)
    bench.ref_present = False
    await bench.run_cycles(5)
    bench.plant.stop_vco()
    await bench.run_cycles(20)
    bench.ref_present = True
    if revive is not None:
        bench.plant.dead_cycles = revive
    return held


@cocotb.test()
async def lor_vco_stopped(dut):
    """The VCO stops during a loss and starts again 50 cycles after the reference returns: the sequencer leaves
    hold through step 1 and locks again."""
    bench = await locked_bench(dut)
    start = await stop_during_loss(bench, 50)
    back = len(bench.trace)
    took = await cold_start(bench)
    order = states(bench, start)
    left = hold_left(bench, back)
    row = bench.trace[-1]
    margin, held = assert_top_kept(bench)
    report(dut, f"VCO stopped during a loss: states {[STATE_NAMES[s] for s in order]}, hold left {left} cycles after "
                f"the return, lock {took:.1f} us after it, {describe(bench, row)}, highest amplitude "
                f"{margin * 1e3:+.1f} mV from the top level")
    check(order[:3] == [LOCKED, HOLD, POWER], f"states {[STATE_NAMES[s] for s in order]}, not a restart from step 1")
    check(order.count(HOLD) == 1, "more than one hold")
    check(took < 100, f"the restart took {took:.1f} us")
    check_outcome(bench, row)
    assert_hold_left(bench)


@cocotb.test()
async def lor_vco_dead(dut):
    """The VCO stops during a loss and stays stopped: the sequencer leaves hold and ends in the fault."""
    bench = await locked_bench(dut)
    start = await stop_during_loss(bench, None)
    back = len(bench.trace)
    taken = await bench.until(lambda row: row["state"] == FAULT, COLDSTART_LIMIT)
    check(taken is not None, f"no fault with the VCO stopped, state {STATE_NAMES.get(bench.state())}")
    await bench.run_cycles(200)
    order = states(bench, start)
    left = hold_left(bench, back)
    row = bench.trace[-1]
    status = await bench_read(bench, STATUS)
    report(dut, f"VCO dead after a loss: states {[STATE_NAMES[s] for s in order]}, hold left {left} cycles after the "
                f"return, fault {taken * PERIOD_PS * 1e-6:.1f} us after it, STATUS 0x{status:02x}")
    check(order[:3] == [LOCKED, HOLD, POWER], f"states {[STATE_NAMES[s] for s in order]}, not a restart from step 1")
    check(outcome_of(row) == FAULT_OUTCOME, f"ended at {outcome_of(row)}, not the fault outcome")
    check(all(r["out_en"] == 0 for r in bench.trace[back:]), "out_en rose with the VCO stopped")
    check(status >> 4 == FAULT and status & 0x0c == 0x0c, f"STATUS 0x{status:02x} does not show the fault")
    assert_top_kept(bench)
    assert_hold_left(bench)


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
    history, updates = [0], []

    def remember(b, row):
        # done and the new count come on the same edge, so equal counts in a row are each an update.
        if row is not None and int(b.dut.u_counter.done.value):
            updates.append(int(b.dut.u_counter.count.value))
        value = int(b.dut.u_counter.count.value)
        if history[-1] != value:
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
    report(dut, f"COUNT: {len(reads)} pairs read over {len(updates)} updates ({updates}), {len(distinct)} distinct "
                f"counts, {len(torn)} torn")
    check(not torn, f"torn COUNT reads: {torn[:5]}")
    check(len(updates) > 15 and len(distinct) >= 10, "too few count updates seen")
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
    worst, shift = await relock_sweep(bench, phases=32)
    late, late_shift = await relock_sweep(bench, phases=0, late=RETURN_LATE)
    save_figures(relock_us=round(max(worst, late), 3), relock_late_us=round(late, 3),
                 relock_band_shift=max(shift, late_shift))
