import os
from pathlib import Path

from cocotb.triggers import ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time

from model import comparator
from model.plant import Plant, load_corner

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"
PERIOD_PS = 10_000

STATE_NAMES = {0: "idle", 1: "power", 2: "search", 3: "calibrate", 4: "final", 5: "check", 6: "count",
               7: "lock_wait", 8: "locked", 9: "hold", 10: "fault"}
IDLE, POWER, SEARCH, CALIBRATE, FINAL, CHECK, COUNT, LOCK_WAIT, LOCKED, HOLD, FAULT = range(11)

# REGISTERS
CTRL, BAND, TAIL, STATUS, COUNT_LOW, COUNT_HIGH = range(6)
RUN, OUT_ENABLE, FORCE_FALLBACK, BAND_OVERRIDE, TAIL_OVERRIDE, CUR_OVERRIDE = 0x01, 0x02, 0x04, 0x08, 0x10, 0x20


class CaseFailure(AssertionError):
    pass


def corner_file(name):
    return CASES / f"logic_{name}.json"


def resolved(handle, unknown=None):
    value = handle.value
    if not value.is_resolvable:
        if unknown is None:
            raise CaseFailure(f"{handle._name} is unresolved ({value})")
        return unknown
    return int(value)


class Bench:
    """The RTL closed around the plant: one reference cycle of the plant between two falling reference edges."""

    def __init__(self, dut, corner, **plant_settings):
        self.dut = dut
        self.corner = corner
        # The corner's levels, and its stress code, which must be the RTL's.
        if corner.stress_level_code != comparator.STRESS_CODE:
            raise CaseFailure(f"corner {corner.name}: stress code {corner.stress_level_code}, the comparator's is "
                              f"{comparator.STRESS_CODE}")
        self.plant = Plant(corner, **plant_settings)
        self.stress_code = comparator.STRESS_CODE
        self.ref_present = True
        self.cycle = 0
        self.trace = []
        self.pending = []          # (time_ps, signal, value) carried into the next cycle
        self.hooks = []
        self.fb_rises = 0
        self.entries = {}          # visits of each sequencer state

    # DRIVE

    def controls(self):
        dut = self.dut
        return {"pd": resolved(dut.pd, unknown=0), "band": resolved(dut.band), "tail": resolved(dut.tail),
                "cur": resolved(dut.cur), "fallback": resolved(dut.fallback), "cp_en": resolved(dut.cp_en),
                "vctrl_hold": resolved(dut.vctrl_hold), "amp_strobe": resolved(dut.amp_strobe),
                "amp_level": resolved(dut.amp_level)}

    def record(self, controls):
        dut = self.dut
        row = dict(controls)
        row.update(cycle=self.cycle, state=resolved(dut.u_sequencer.state), lock=resolved(dut.u_lock.lock),
                   out_en=resolved(dut.out_en), lor=resolved(dut.u_lor.lor), lor_fb=resolved(dut.u_lor.lor_fb),
                   cal_fail=resolved(dut.u_amp_cal.cal_fail), pd_raw=resolved(dut.pd, unknown=-1),
                   ref=self.ref_present, near=resolved(dut.near, unknown=0), fb=self.plant.last.get("fb"),
                   amp=self.plant.amplitude(controls), fault=resolved(dut.u_amp_cal.fault),
                   amp_high=resolved(dut.u_amp_cal.amp_high))
        if not self.trace or self.trace[-1]["state"] != row["state"]:
            self.entries[row["state"]] = self.entries.get(row["state"], 0) + 1
        self.trace.append(row)
        return row

    async def run_cycles(self, count):
        dut = self.dut
        for _ in range(count):
            base = self.base + self.cycle * PERIOD_PS
            edge = base + PERIOD_PS // 2
            controls = self.controls()
            row = self.record(controls)
            for hook in self.hooks:
                hook(self, row)
            result = self.plant.step(controls, self.ref_present)

            events = [(t, s, v) for t, s, v in self.pending if t < base + PERIOD_PS]
            self.pending = [(t, s, v) for t, s, v in self.pending if t >= base + PERIOD_PS]
            events.append((base, "amp_ok", int(result["amp_ok"])))
            if self.ref_present:
                events.append((base, "ref_clk", 0))
                events.append((edge, "ref_clk", 1))
            events.append((edge + 1000, "near", int(result["near"])))
            if result["fb"]:
                half = round(self.corner.n / result["f_vco"] / 2 * 1e12)
                for offset in result["fb"]:
                    rise = edge + round(offset * 1e12)
                    events.append((rise, "fb_clk", 1))
                    events.append((rise + half, "fb_clk", 0))
            events.sort(key=lambda event: event[0])
            for time, signal, value in events:
                if time >= base + PERIOD_PS:
                    self.pending.append((time, signal, value))
                    continue
                now = get_sim_time(unit="ps")
                if time > now:
                    await Timer(time - now, unit="ps")
                getattr(dut, signal).value = value
                if signal == "fb_clk" and value:
                    self.fb_rises += 1
            now = get_sim_time(unit="ps")
            if base + PERIOD_PS > now:
                await Timer(base + PERIOD_PS - now, unit="ps")
            self.cycle += 1

    async def start(self):
        dut = self.dut
        for name in ("ref_clk", "fb_clk", "amp_ok", "near", "reg_wr"):
            getattr(dut, name).value = 0
        dut.reg_addr.value = 0
        dut.reg_wdata.value = 0
        dut.rst_n.value = 0
        self.base = get_sim_time(unit="ps") + PERIOD_PS
        await Timer(PERIOD_PS, unit="ps")

    # BUS

    async def bus_cycle(self, addr, data, write):
        dut = self.dut
        await RisingEdge(dut.ref_clk)
        dut.reg_addr.value = addr
        dut.reg_wdata.value = data
        dut.reg_wr.value = int(write)
        await RisingEdge(dut.ref_clk)
        dut.reg_wr.value = 0
        await ReadOnly()
        return resolved(dut.reg_rdata)

    # COMMON SEQUENCES

    async def reset(self, cycles=20):
        self.dut.rst_n.value = 0
        await self.run_cycles(cycles)
        self.dut.rst_n.value = 1
        await self.run_cycles(4)

    def state(self):
        return self.trace[-1]["state"] if self.trace else None

    async def until(self, predicate, limit):
        """Run cycles until predicate(row) holds; returns the cycles taken or None at the limit."""
        for taken in range(limit):
            await self.run_cycles(1)
            if predicate(self.trace[-1]):
                return taken + 1
        return None


def environment_corner(default):
    path = os.environ.get("LOGIC_CORNER")
    return load_corner(path) if path else load_corner(corner_file(default))
