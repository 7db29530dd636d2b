from pathlib import Path

import numpy as np
import pytest

from model import power_bench
from model.power_bench import PowerError, block_powers, metered_top, sum_error_pct

CASES = Path(__file__).parent / "cases"


def top(case, name="small_top"):
    return metered_top((CASES / case).read_text(), top=name)


# METERED TOP

def test_each_vdd_pin_gets_its_own_net():
    text, meters = top("power_top.spice")
    lines = text.splitlines()
    assert lines[0].split()[:9] == [".subckt", "montail_metered", "vdd", "vss", "pd", "ref", "ck0", "ck90", "vctrl"]
    assert lines[0].split()[9:] == ["vdd_xbias", "vdd_xconv0", "vdd_xconv90", "vdd_xtie"]
    assert meters == {"vdd_xbias": "bias", "vdd_xconv0": "conv", "vdd_xconv90": "conv", "vdd_xtie": "top"}
    assert "xconv90 vdd_xconv90 vss pd qp qn ck90 cml2cmos" in lines
    assert "xtie vdd_xtie pd vdd_xtie vdd_xtie sky130_fd_pr__pfet_01v8 w=1 l=0.15" in lines
    assert lines[-1] == ".ends montail_metered"


def test_blocks_without_vdd_are_copied():
    text, meters = top("power_top.spice")
    assert "xlf vctrl vss loop_filter" in text.splitlines()
    assert "xclamp vctrl pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15" in text.splitlines()
    assert not any(net.endswith(("xlf", "xclamp")) for net in meters)


def test_no_vdd_is_left_inside():
    text, _ = top("power_top.spice")
    for line in text.splitlines()[1:-1]:
        assert "vdd" not in line.split()


def test_project_top_has_every_block():
    root = Path(__file__).parent.parent
    files = ["montail", "bias", "vco", "amp_cmp", "quad_div", "cml2cmos", "tspc_div16", "tspc_load", "pfd",
             "charge_pump", "loop_filter", "gated_buf"]
    text = "\n".join((root / "spice" / f"{name}.spice").read_text() for name in files)
    _, meters = metered_top(text)
    blocks = list(meters.values())
    assert set(blocks) >= set(power_bench.ORDER)
    assert blocks.count("conv") == 4 and blocks.count("gates") == 4 and blocks.count("fb") == 4


@pytest.mark.parametrize("case", ["power_unknown_block.spice", "power_resistor_on_vdd.spice",
                                  "power_short_instance.spice", "power_no_ends.spice"])
def test_unmetered_or_garbled_tops_fail(case):
    with pytest.raises(PowerError):
        top(case)


def test_missing_top_fails():
    with pytest.raises(PowerError):
        top("power_top.spice", name="montail")


# SUMS

def test_block_powers_add_by_block():
    meters = {"vdd_xa": "conv", "vdd_xb": "conv", "vdd_xc": "bias"}
    powers = block_powers({"vdd_xa": 1e-3, "vdd_xb": 2e-3, "vdd_xc": 0.5e-3}, meters, 1.8)
    assert powers == pytest.approx({"conv": 5.4, "bias": 0.9})


def test_block_powers_need_every_meter():
    with pytest.raises(PowerError):
        block_powers({"vdd_xa": 1e-3}, {"vdd_xa": "conv", "vdd_xb": "conv"}, 1.8)


def test_sum_error_sign_and_size():
    assert sum_error_pct(10.0, {"a": 6.0, "b": 4.2}) == pytest.approx(2.0)
    assert sum_error_pct(10.0, {"a": 4.2, "b": 5.0}) == pytest.approx(-8.0)


def test_no_supply_fails():
    with pytest.raises(PowerError):
        sum_error_pct(0.0, {"a": 1.0})


# POWER FROM WAVEFORMS

class StubBench:
    vdd = 1.8
    meters = {"vdd_xa": "conv", "vdd_xb": "gates"}


def fake_lock(currents):
    time = np.linspace(0, 80e-9, 8001)

    def run(bench, band, pre, offset, length, saves, outputs):
        waves = {"ref": (time, np.zeros_like(time)), "fb_clk": (time, np.zeros_like(time))}
        for name in saves:
            if name in currents:
                waves[name] = (time, np.full_like(time, currents[name]))
        assert outputs == 1
        return np.array([10e-9, 20e-9]), np.array([1e-12, -2e-12]), 5e-9, waves
    return run


def test_power_by_block_from_meters(monkeypatch, capsys):
    currents = {"vdd#branch": -3e-3, "vmeter_vdd_xa#branch": 1e-3, "vmeter_vdd_xb#branch": 2e-3}
    monkeypatch.setattr(power_bench, "full_lock", fake_lock(currents))
    power_bench.power(StubBench(), 10, {})
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["total_mw"]) == pytest.approx(5.4)
    assert float(printed["conv_mw"]) == pytest.approx(1.8)
    assert float(printed["gates_mw"]) == pytest.approx(3.6)
    assert float(printed["sum_error_pct"]) == pytest.approx(0.0, abs=1e-3)


@pytest.mark.parametrize("xa, xb", [(1e-3, 1.9e-3), (1.1e-3, 2e-3), (-1e-3, -2e-3)])
def test_parts_that_miss_the_total_fail(monkeypatch, xa, xb):
    currents = {"vdd#branch": -3e-3, "vmeter_vdd_xa#branch": xa, "vmeter_vdd_xb#branch": xb}
    monkeypatch.setattr(power_bench, "full_lock", fake_lock(currents))
    with pytest.raises(PowerError):
        power_bench.power(StubBench(), 10, {})


def test_bench_without_signoff_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert power_bench.main([]) == 1
