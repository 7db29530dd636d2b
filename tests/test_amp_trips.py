import threading
from pathlib import Path

import numpy as np
import pytest

from model import amp_bench, comparator
from model.amp_bench import AmpError, MeasureError

CASES = Path(__file__).parent / "cases"
HEADER = "* stand-in corner\n.temp 27\n.param vdd=1.8\n"


def standin(folder, base=1.40, step=0.0042, quiet=0.0):
    """Header and netlist of the stand-in comparator, whose trip is base + step * (code - 16)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist = folder / "header.spice", folder / "cells.spice"
    header.write_text(HEADER)
    text = (CASES / "amp_standin.spice").read_text()
    netlist.write_text(text.replace("TRIP_BASE", str(base)).replace("TRIP_STEP", str(step)).replace("TRIP_QUIET", str(quiet)))
    return header, netlist


# MEASURE_TRIPS ON THE STAND-IN

@pytest.mark.parametrize("base", [1.40, 1.43])
def test_known_trips(tmp_path, base):
    header, netlist = standin(tmp_path / "cells", base=base)
    found = amp_bench.measure_trips(tmp_path / "run", [127, 16, 120, 23], header=header, netlist=netlist, vdd=1.8,
                                    common_mode=0.79)
    assert sorted(found) == [16, 23, 120, 127]
    for code, trip in found.items():
        assert trip == pytest.approx(base + 0.0042 * (code - 16), abs=amp_bench.RESOLUTION)


def test_trip_outside_the_first_bracket_is_found(tmp_path):
    header, netlist = standin(tmp_path / "cells", base=1.40 * 1.05)
    found = amp_bench.measure_trips(tmp_path / "run", [16], header=header, netlist=netlist, vdd=1.8, common_mode=0.79)
    assert found[16] == pytest.approx(1.47, abs=amp_bench.RESOLUTION)


def test_trip_out_of_reach_fails(tmp_path):
    header, netlist = standin(tmp_path / "cells", base=3.0)
    with pytest.raises(MeasureError):
        amp_bench.measure_trips(tmp_path / "run", [16], header=header, netlist=netlist, vdd=1.8, common_mode=0.79)


def test_supply_temperature_and_common_mode_reach_the_deck(tmp_path):
    header, netlist = standin(tmp_path / "cells", base=1.47)
    amp_bench.measure_trips(tmp_path / "run", [16], header=header, netlist=netlist, vdd=1.89, temp=-40, common_mode=0.81)
    written = (tmp_path / "run" / "header.spice").read_text()
    assert ".temp -40" in written and ".temp 27" not in written
    assert ".param vdd=1.89" in written and "vdd=1.8\n" not in written
    deck = (tmp_path / "run" / "trips0" / "deck.sp").read_text()
    assert str((tmp_path / "run" / "header.spice").resolve()) in deck
    assert "\nvdd vdd 0 1.89\n" in deck
    assert "v = 0.81 + v(envelope)" in deck and "v = 0.81 - v(envelope)" in deck


def test_header_temperature_kept_without_override(tmp_path):
    header, netlist = standin(tmp_path / "cells")
    amp_bench.measure_trips(tmp_path / "run", [16], header=header, netlist=netlist, vdd=1.8, common_mode=0.79)
    assert ".temp 27" in (tmp_path / "run" / "header.spice").read_text()


@pytest.mark.parametrize("parallel", [1, 2])
def test_at_most_parallel_runs_at_once(tmp_path, monkeypatch, parallel):
    header, netlist = standin(tmp_path / "cells")
    real, active, lock = amp_bench.run_ngspice, [0, 0], threading.Lock()

    def counted(folder, text):
        with lock:
            active[0] += 1
            active[1] = max(active)
        try:
            return real(folder, text)
        finally:
            with lock:
                active[0] -= 1

    monkeypatch.setattr(amp_bench, "run_ngspice", counted)
    found = amp_bench.measure_trips(tmp_path / "run", [16, 40, 80, 120], header=header, netlist=netlist, vdd=1.8,
                                    common_mode=0.79, parallel=parallel)
    assert active[1] == parallel
    assert found[80] == pytest.approx(1.40 + 0.0042 * 64, abs=amp_bench.RESOLUTION)


def test_failed_simulation_fails(tmp_path):
    header, netlist = standin(tmp_path / "cells")
    netlist.write_text(netlist.read_text().replace(".subckt amp_cmp", ".subckt other_cell"))
    with pytest.raises(AmpError):
        amp_bench.measure_trips(tmp_path / "run", [16], header=header, netlist=netlist, vdd=1.8, common_mode=0.79)


@pytest.mark.parametrize("codes", [[], [128], [-1], [3.0]])
def test_bad_codes_fail(tmp_path, codes):
    header, netlist = standin(tmp_path / "cells")
    with pytest.raises((AmpError, comparator.LevelError)):
        amp_bench.measure_trips(tmp_path / "run", codes, header=header, netlist=netlist, vdd=1.8, common_mode=0.79)


def test_missing_netlist_fails(tmp_path):
    header, _ = standin(tmp_path / "cells")
    with pytest.raises(AmpError):
        amp_bench.measure_trips(tmp_path / "run", [5], header=header, netlist=tmp_path / "none.spice", vdd=1.8,
                                common_mode=0.79)


def test_split_keeps_neighbours_together():
    assert amp_bench.split([120, 16, 23, 127, 16], 2) == [[16, 23], [120, 127]]
    assert amp_bench.split([5], 2) == [[5]]
    assert amp_bench.split([1, 2, 3], 2) == [[1, 2], [3]]


# STEPPED TRIALS ON THE STAND-IN

def stepped_and_held(folder, quiet):
    header, netlist = standin(Path(folder) / "cells", quiet=quiet)
    trials = amp_bench.run_trips(Path(folder) / "run", [(120, True), (127, False)], header=header.resolve(),
                                 netlist=netlist.resolve(), vdd=1.8, common_mode=0.79)
    held, _ = amp_bench.trip_point(trials["h120"])
    stepped, _ = amp_bench.trip_point(trials["s120"])
    return held, stepped, trials


def test_stepped_trip_of_a_comparator_without_memory(tmp_path):
    held, stepped, trials = stepped_and_held(tmp_path, 0.0)
    assert held == pytest.approx(1.40 + 0.0042 * 104, abs=amp_bench.RESOLUTION)
    assert abs(stepped - held) < amp_bench.STEPPED_GRID
    assert len(trials["s120"]) == 2
    assert amp_bench.trip_point(trials["h127"])[0] == pytest.approx(1.40 + 0.0042 * 111, abs=amp_bench.RESOLUTION)


def test_stepped_trip_sees_a_slow_threshold(tmp_path):
    # Held at 25 ns a strobe, the strobe's average sits 0.13 of vdd over its value after the quiet wait, so
    # the stand-in's trip rises by at most 1.3 mV, less while the average is still building at the start.
    held, stepped, trials = stepped_and_held(tmp_path, 0.010)
    assert 0.6e-3 < stepped - held < 1.8e-3
    assert len(trials["s120"]) > 2


# PROGRAM

def test_stepped_trials_must_follow_their_code():
    program = amp_bench.Program(1.8, 120)
    program.held(120)
    with pytest.raises(AmpError):
        program.stepped(127)


def test_deck_waits_the_logic_and_steps_by_eight_percent():
    deck = amp_bench.trips_deck([(120, True)], header="h", netlist="n", vdd=1.8, common_mode=0.79)
    assert "alter @venvelope[dc] = amp * 1.08" in deck
    assert f"let tnext = tstep + {160e-9:.6e}" in deck
    assert deck.count("echo trial h120") == 1 and deck.count("echo trial s120") == 1
