import re
import threading
import time
from pathlib import Path

import pytest

from model import amp_bench, comparator
from model.amp_bench import AmpError, MeasureError

HEADER = "* tt\n.include models.spice\n.option seed=1\n.temp 27\n.param vdd=1.8\n"


def bisection_log(deck, trip):
    """The log that the deck's bisection would print on a comparator that trips exactly at trip."""
    low = float(re.search(r"^let low = (\S+)", deck, re.MULTILINE)[1])
    high = float(re.search(r"^let high = (\S+)", deck, re.MULTILINE)[1])
    amplitude, lines = low, []
    for trial in range(amp_bench.TRIALS):
        passed = amplitude > trip
        lines.append(f"trial {trial} {amplitude:.6f} {1.8 if passed else 3.5e-7}")
        if passed:
            high = amplitude
        else:
            low = amplitude
        amplitude = high if trial == 0 else (low + high) / 2
    return "\n".join(lines) + "\n"


def deck_code(deck):
    return sum(1 << bit for bit in range(7) if float(re.search(rf"^vlevel{bit} \S+ 0 (\S+)", deck, re.MULTILINE)[1]) > 0)


@pytest.fixture
def files(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(HEADER)
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt amp_cmp\n.ends\n")
    return header, netlist


def fake_ngspice(monkeypatch, trips, seen=None, delay=0.0):
    active, lock = [0, 0], threading.Lock()

    def run(folder, text):
        with lock:
            active[0] += 1
            active[1] = max(active)
        try:
            time.sleep(delay)
            if seen is not None:
                seen.append((Path(folder), text))
            return bisection_log(text, trips[deck_code(text)])
        finally:
            with lock:
                active[0] -= 1

    monkeypatch.setattr(amp_bench, "run_ngspice", run)
    return active


def test_known_trips(tmp_path, files, monkeypatch):
    header, netlist = files
    levels = comparator.levels(1.8)
    trips = {0: levels[0] * 1.021, 120: levels[120] * 0.985, 127: levels[127] * 1.004}
    fake_ngspice(monkeypatch, trips)
    found = amp_bench.measure_trips(tmp_path / "run", [127, 0, 120], header=header, netlist=netlist, vdd=1.8,
                                    common_mode=0.79)
    assert sorted(found) == [0, 120, 127]
    for code, trip in trips.items():
        assert found[code] == pytest.approx(trip, abs=0.002 * trip)
    # a swapped pair of codes would be off by far more than the resolution
    assert abs(found[127] - found[120]) > 0.02


def test_trip_outside_the_first_bracket_is_found(tmp_path, files, monkeypatch):
    header, netlist = files
    level = comparator.levels(1.8)[64]
    fake_ngspice(monkeypatch, {64: level * 1.10})
    found = amp_bench.measure_trips(tmp_path, [64], header=header, netlist=netlist, vdd=1.8, common_mode=0.79)
    assert found[64] == pytest.approx(level * 1.10, rel=2e-3)


def test_trip_out_of_reach_fails(tmp_path, files, monkeypatch):
    header, netlist = files
    fake_ngspice(monkeypatch, {64: 5.0})
    with pytest.raises(MeasureError):
        amp_bench.measure_trips(tmp_path, [64], header=header, netlist=netlist, vdd=1.8, common_mode=0.79)


def test_supply_temperature_and_common_mode_reach_the_deck(tmp_path, files, monkeypatch):
    header, netlist = files
    seen = []
    fake_ngspice(monkeypatch, {100: 1.9}, seen)
    amp_bench.measure_trips(tmp_path, [100], header=header, netlist=netlist, vdd=1.89, temp=-40, common_mode=0.81)
    written = (tmp_path / "header.spice").read_text()
    assert ".temp -40" in written and ".temp 27" not in written
    assert ".param vdd=1.89" in written and "vdd=1.8\n" not in written
    _, deck = seen[0]
    assert str((tmp_path / "header.spice").resolve()) in deck
    assert re.search(r"^vdd vdd 0 1.89$", deck, re.MULTILINE)
    assert "v = 0.81 + v(envelope)" in deck and "v = 0.81 - v(envelope)" in deck


def test_header_temperature_kept_without_override(tmp_path, files, monkeypatch):
    header, netlist = files
    fake_ngspice(monkeypatch, {100: 1.8})
    amp_bench.measure_trips(tmp_path, [100], header=header, netlist=netlist, vdd=1.8, common_mode=0.79)
    assert ".temp 27" in (tmp_path / "header.spice").read_text()


def test_at_most_parallel_runs_at_once(tmp_path, files, monkeypatch):
    header, netlist = files
    levels = comparator.levels(1.8)
    codes = [10, 40, 80, 120]
    active = fake_ngspice(monkeypatch, {code: levels[code] for code in codes}, delay=0.05)
    amp_bench.measure_trips(tmp_path, codes, header=header, netlist=netlist, vdd=1.8, common_mode=0.79, parallel=2)
    assert active[1] == 2
    active = fake_ngspice(monkeypatch, {code: levels[code] for code in codes}, delay=0.02)
    amp_bench.measure_trips(tmp_path, codes, header=header, netlist=netlist, vdd=1.8, common_mode=0.79, parallel=1)
    assert active[1] == 1


def test_failed_simulation_fails(tmp_path, files, monkeypatch):
    header, netlist = files

    def run(folder, text):
        raise AmpError("ngspice failed: Timestep too small")

    monkeypatch.setattr(amp_bench, "run_ngspice", run)
    with pytest.raises(AmpError):
        amp_bench.measure_trips(tmp_path, [5, 6], header=header, netlist=netlist, vdd=1.8, common_mode=0.79)


def test_garbled_log_fails(tmp_path, files, monkeypatch):
    header, netlist = files
    monkeypatch.setattr(amp_bench, "run_ngspice", lambda folder, text: "trial 0 x 1.8\n")
    with pytest.raises(MeasureError):
        amp_bench.measure_trips(tmp_path, [5], header=header, netlist=netlist, vdd=1.8, common_mode=0.79)


def test_short_log_fails(tmp_path, files, monkeypatch):
    header, netlist = files
    monkeypatch.setattr(amp_bench, "run_ngspice", lambda folder, text: "trial 0 0.9 0\ntrial 1 1.0 1.8\n")
    with pytest.raises(MeasureError):
        amp_bench.measure_trips(tmp_path, [5], header=header, netlist=netlist, vdd=1.8, common_mode=0.79)


@pytest.mark.parametrize("codes", [[], [128], [-1], [3.0]])
def test_bad_codes_fail(tmp_path, files, codes):
    header, netlist = files
    with pytest.raises((AmpError, comparator.LevelError)):
        amp_bench.measure_trips(tmp_path, codes, header=header, netlist=netlist, vdd=1.8, common_mode=0.79)


def test_missing_netlist_fails(tmp_path, files):
    header, _ = files
    with pytest.raises(AmpError):
        amp_bench.measure_trips(tmp_path, [5], header=header, netlist=tmp_path / "none.spice", vdd=1.8, common_mode=0.79)


def test_real_ngspice_failure_is_raised(tmp_path):
    with pytest.raises(AmpError):
        amp_bench.run_ngspice(tmp_path / "bad", "* bad deck\nxmissing a b nosuchcell\n.control\nrun\nquit\n.endc\n.end\n")
