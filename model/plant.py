"""The analog top as the control logic sees it, advanced one reference cycle at a time."""

import dataclasses
import json
import random
from pathlib import Path

from model.pll import BANDS, LEVELS, Corner, ModelError, SampledLoop

CONTROLS = ("pd", "band", "tail", "cur", "fallback", "cp_en", "vctrl_hold", "amp_strobe", "amp_level")


class PlantError(ModelError):
    pass


def load_corner(path):
    """A corner file, which may carry a generator's header under "generated"."""
    try:
        data = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise PlantError(f"{path}: unreadable corner ({error})") from None
    if not isinstance(data, dict):
        raise PlantError(f"{path}: a corner must be a JSON object")
    header = data.pop("generated", None)
    if header is not None and not isinstance(header, dict):
        raise PlantError(f"{path}: the generated header must be an object")
    names = {item.name for item in dataclasses.fields(Corner)}
    unknown = set(data) - names
    if unknown:
        raise PlantError(f"{path}: unknown fields {sorted(unknown)}")
    try:
        corner = Corner(**data)
    except TypeError as error:
        raise PlantError(f"{path}: {error}") from None
    if not corner.amp_fallback or not corner.amp_tail or not corner.cmp_levels:
        raise PlantError(f"{path}: the plant needs amp_fallback, amp_tail and cmp_levels")
    if not 0 <= corner.stress_level_code < LEVELS:
        raise PlantError(f"{path}: stress_level_code {corner.stress_level_code} outside 0..{LEVELS - 1}")
    if any(b <= a for a, b in zip(corner.cmp_levels, corner.cmp_levels[1:])):
        raise PlantError(f"{path}: cmp_levels must rise with every code")
    return corner


def shifted(corner, offset_hz):
    """The same corner with every band moved by offset_hz in both modes."""
    return dataclasses.replace(corner, bands_tail=[f + offset_hz for f in corner.bands_tail],
                               bands_fallback=[f + offset_hz for f in corner.bands_fallback])


def fb_edge_times(result, period, n):
    """Feedback rising edges of one cycle, in seconds from its reference edge."""
    count = result["fb_edges"]
    if count == 0:
        return []
    if result["f_vco"] <= 0:
        raise PlantError("a cycle with feedback edges has no VCO frequency")
    spacing = n / result["f_vco"]
    first = result["phase_s"]
    others = [first + k * spacing for k in (-2, -1, 1, 2)]
    others = [t for t in others if -period / 2 <= t < period / 2]
    others.sort(key=lambda t: abs(t - first))
    return sorted([first] + others[:count - 1])


class Plant:
    """Settings: band_gain is the fractional amplitude change per band code below band_reference (the tank's Rp
    rises with f). vctrl_stuck pins vctrl once the pump is enabled, and fast_hz moves the VCO up by that much
    from then on. near_off keeps the lock window closed for that many reference cycles after the pump is
    enabled. amp_stuck pins the comparator's decision at 0 or 1. The amplitude is scaled up by ramp_rate a
    cycle, to at most ramp_limit, once the pump has run for ramp_after cycles.

    A cur code changed while the loop runs moves the VCO by the corner's cur_step_hz a code down and its
    feedback edge by cur_step_kick_s a code down, as the transistor step at the calibrated codes did; the bands
    hold for the codes the loop started with. Other code changes in a running loop move nothing here."""

    def __init__(self, corner, seed=1, noise_v=0.0, band_gain=0.0, vctrl_stuck=None, fast_hz=0.0, near_off=0,
                 levels=None, amp_stuck=None, ramp_rate=0.0, ramp_limit=0.0, ramp_after=0, band_reference=16):
        corner.check()
        self.corner = corner
        self.levels = list(corner.cmp_levels if levels is None else levels)
        if len(self.levels) != LEVELS or any(b <= a for a, b in zip(self.levels, self.levels[1:])):
            raise PlantError(f"the comparator needs {LEVELS} rising levels")
        self.period = 1 / corner.f_ref
        self.random = random.Random(seed)
        self.noise_v = noise_v
        self.band_gain = band_gain
        self.vctrl_stuck = vctrl_stuck
        self.fast_hz = fast_hz
        self.near_off = near_off
        if amp_stuck not in (None, 0, 1):
            raise PlantError(f"amp_stuck must be None, 0 or 1, not {amp_stuck!r}")
        if ramp_rate < 0 or ramp_limit < 0 or ramp_after < 0:
            raise PlantError("the amplitude ramp takes no negative setting")
        self.amp_stuck = amp_stuck
        self.ramp_rate = ramp_rate
        self.ramp_limit = ramp_limit
        self.ramp_after = ramp_after
        self.band_reference = band_reference
        self.dead_cycles = None    # cycles left before a stopped VCO starts again, None for never
        self.loop = None
        self.next_edge = None      # s from the coming reference edge, while vctrl is held
        self.fast = False
        self.loop_cur = None       # cur when the loop started, which the bands hold for
        self.steps_down = 0        # cur codes stepped down since then
        self.pumped = 0
        self.amp_ok = False
        self.vco_dead = False
        self.last = {}

    # AMPLITUDE

    def scale(self):
        return 1 + min(self.ramp_limit, self.ramp_rate * max(0, self.pumped - self.ramp_after))

    def amplitude(self, controls):
        corner = self.corner
        if controls["pd"] or self.vco_dead:
            return 0.0
        if controls["fallback"]:
            value = corner.amp_fallback[controls["cur"]]
        else:
            value = corner.amp_tail[controls["cur"]][controls["tail"]]
        return value * (1 + self.band_gain * (self.band_reference - controls["band"])) * self.scale()

    def stop_vco(self, cycles=None):
        """Stop the VCO, to start again after that many cycles (never when None)."""
        self.vco_dead = True
        self.dead_cycles = cycles

    def level(self, code):
        return self.levels[code]

    # ONE REFERENCE CYCLE

    def check_controls(self, controls):
        for name in CONTROLS:
            value = controls.get(name)
            if not isinstance(value, int):
                raise PlantError(f"control {name} is {value!r}, not a resolved code")
        if not 0 <= controls["band"] < BANDS:
            raise PlantError(f"band {controls['band']} outside 0..{BANDS - 1}")

    def start_loop(self, controls):
        corner = self.corner
        mode = "fallback" if controls["fallback"] else "tail"
        self.loop = SampledLoop(corner, controls["band"], mode, corner.vmid, self.next_edge)
        self.next_edge = None
        self.loop_cur = controls["cur"]
        self.steps_down = 0

    def retune(self):
        """The loop's bands moved by the fast offset and the cur steps, without moving the feedback edge."""
        loop = self.loop
        offset = (self.fast_hz if self.fast else 0.0) + self.steps_down * self.corner.cur_step_hz
        phase = loop.phase_s
        loop.corner = shifted(self.corner, offset) if offset else self.corner
        loop.phase_s = phase

    def held_cycle(self, controls):
        """With vctrl held at vmid the VCO runs at its band's frequency, so the edges are counted here and the
        sampled loop is only built when vctrl is released."""
        corner = self.corner
        f_vco = corner.bands("fallback" if controls["fallback"] else "tail")[controls["band"]]
        if self.fast:
            f_vco += self.fast_hz
        spacing = corner.n / f_vco
        edges = []
        while self.next_edge < self.period / 2:
            if self.next_edge >= -self.period / 2:
                edges.append(self.next_edge)
            self.next_edge += spacing
        self.next_edge -= self.period
        return {"fb": edges, "near": False, "amp_ok": self.amp_ok, "vctrl": corner.vmid, "f_vco": f_vco,
                "phase_s": min(edges, key=abs) if edges else None}

    def step(self, controls, ref_present=True):
        """Advance one cycle with the controls read at its start. Returns the feedback edges (s from the
        reference edge), near, amp_ok, vctrl and the VCO frequency."""
        self.check_controls(controls)
        if self.vco_dead and self.dead_cycles is not None:
            if self.dead_cycles == 0:
                self.vco_dead = False
                self.dead_cycles = None
            else:
                self.dead_cycles -= 1
        if controls["amp_strobe"]:
            noise = self.random.gauss(0.0, self.noise_v) if self.noise_v else 0.0
            self.amp_ok = self.amplitude(controls) + noise > self.level(controls["amp_level"])
        if self.amp_stuck is not None:
            self.amp_ok = bool(self.amp_stuck)

        if controls["pd"] or self.vco_dead:
            self.loop = self.next_edge = None
            self.last = {"fb": [], "near": False, "amp_ok": self.amp_ok, "vctrl": None, "f_vco": 0.0}
            return self.last
        if self.loop is None and self.next_edge is None:
            self.next_edge = self.random.uniform(-0.5, 0.5) * self.period
        if controls["vctrl_hold"]:
            if self.loop is not None:
                self.next_edge = self.loop.phase_s
                self.loop = None
            self.last = self.held_cycle(controls)
            return self.last
        if self.loop is None:
            self.start_loop(controls)

        loop = self.loop
        loop.band = controls["band"]
        loop.mode = "fallback" if controls["fallback"] else "tail"
        pumping = bool(controls["cp_en"]) and not controls["vctrl_hold"]
        if pumping:
            self.pumped += 1
            if self.fast_hz and not self.fast:
                self.fast = True
                self.retune()
        if self.fast and loop.corner is self.corner:
            self.retune()
        if controls["cur"] != self.loop_cur:
            down = self.loop_cur - controls["cur"]
            self.loop_cur = controls["cur"]
            self.steps_down += down
            self.retune()
            loop.phase_s = loop.phase_s + down * self.corner.cur_step_kick_s
        if self.vctrl_stuck is not None and pumping:
            phase = loop.phase_s
            loop.filter.set(self.vctrl_stuck, self.vctrl_stuck)
            loop.phase_s = phase

        result = loop.cycle(bool(controls["cp_en"]), bool(controls["vctrl_hold"]), ref_present)
        near = result["near"] and pumping and self.pumped > self.near_off
        self.last = {"fb": fb_edge_times(result, self.period, self.corner.n), "near": near, "amp_ok": self.amp_ok,
                     "vctrl": result["vctrl"], "f_vco": result["f_vco"], "phase_s": result["phase_s"]}
        return self.last

    def shift_phase(self, seconds):
        """Move the feedback edge against the reference, as a reference that returns at another phase does."""
        if self.loop is not None:
            self.loop.phase_s = self.loop.phase_s + seconds
