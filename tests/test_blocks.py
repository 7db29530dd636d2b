import math

import numpy as np
import pytest

from model import blocks
from model.blocks import BlockError
from model.measure import MeasureError

CASES = __file__.rsplit("/", 1)[0] + "/cases"


def toggles(time, times, low=0.0, high=1.8, edge=10e-12):
    """A logic wave that starts low and toggles at each time, with linear edges centred on them."""
    value = np.zeros_like(time)
    for index, at in enumerate(times):
        ramp = np.clip((time - at) / edge + 0.5, 0, 1)
        value += ramp if index % 2 == 0 else -ramp
    return low + (high - low) * value


def every_other(times, delay):
    """Toggle times of a divide-by-2 that acts on every rising edge of a wave toggling at times."""
    return [at + delay for at in times[0::2]]


# NETLIST PORTS

def test_ports_with_continuation_lines():
    text = open(f"{CASES}/model_ports.spice").read()
    assert blocks.subckt_ports(text, "charge_pump") == ["vdd", "vss", "up", "upb", "dn", "dnb", "cp_en", "vctrl_hold",
                                                        "vmid", "ib_cp", "vctrl"]
    with pytest.raises(BlockError):
        blocks.subckt_ports(text, "pfd")


# BAND TABLES

def curved(base, bits, curvature):
    """Frequencies of a bank with 1/f^2 = base (1 + X + curvature X^2)."""
    table = {}
    for code in range(32):
        total = sum(bits[bit] for bit in range(5) if (code >> bit) & 1)
        table[code] = 1 / math.sqrt(base * (1 + total + curvature * total * total))
    return table


BITS = [0.012, 0.025, 0.049, 0.098, 0.20]
FIT_CODES = (0, 1, 2, 4, 8, 16, 31)


@pytest.mark.parametrize("curvature", [0.0, 0.18, -0.05])
def test_bank_fit_recovers_a_curved_superposition(curvature):
    truth = curved(1 / 3.45e9 ** 2, BITS, curvature)
    fitted, bits = blocks.bank_fit({code: truth[code] for code in FIT_CODES})
    assert fitted == pytest.approx([truth[code] for code in range(32)], rel=1e-7)
    assert bits == pytest.approx(BITS, rel=1e-6)
    assert all(high > low for high, low in zip(fitted, fitted[1:]))


def test_bank_fit_needs_every_bit_alone():
    truth = curved(1 / 3.45e9 ** 2, BITS, 0.1)
    with pytest.raises(BlockError):
        blocks.bank_fit({code: truth[code] for code in (0, 1, 2, 4, 24, 31, 7)})


def test_bank_bit_that_raises_the_frequency_fails():
    truth = curved(1 / 3.45e9 ** 2, BITS, 0.1)
    measured = {code: truth[code] for code in FIT_CODES}
    measured[4] = truth[0] * 1.01
    with pytest.raises(BlockError):
        blocks.bank_fit(measured)


def test_second_mode_on_the_first_modes_terms():
    base = 1 / 3.47e9 ** 2
    first = curved(1 / 3.45e9 ** 2, BITS, 0.18)
    _, bits = blocks.bank_fit({code: first[code] for code in FIT_CODES})
    second = {}
    for code in range(32):
        total = sum(BITS[bit] for bit in range(5) if (code >> bit) & 1)
        second[code] = 1 / math.sqrt(base * (1 + 1.04 * total + 0.21 * total * total))
    table = blocks.scaled_fit(bits, {code: second[code] for code in (0, 16, 31)})
    assert table == pytest.approx([second[code] for code in range(32)], rel=1e-9)
    with pytest.raises(BlockError):
        blocks.scaled_fit(bits, {0: second[0], 31: second[31]})


# LOOP FILTER AND VCTRL LOAD

def test_filter_fit_known():
    r, c1, c2, error = blocks.fit_filter(*blocks.read_admittance(f"{CASES}/model_filter_admittance.data"))
    assert r == pytest.approx(44e3, rel=0.01)
    assert c1 == pytest.approx(20e-12, rel=0.01)
    assert c2 == pytest.approx(0.25e-12, rel=0.01)
    assert error < 1e-3


def test_load_branch_fit_known():
    fast, branch, series, error = blocks.fit_branch(*blocks.read_admittance(f"{CASES}/model_load_admittance.data"))
    assert fast == pytest.approx(0.41e-12, rel=0.02)
    assert branch == pytest.approx(0.29e-12, rel=0.02)
    assert series == pytest.approx(169e3, rel=0.03)
    assert error < 0.01


def test_plain_capacitor_has_no_branch():
    freq = np.logspace(4, 8, 81)
    fast, branch, series, error = blocks.fit_branch(freq, 2j * math.pi * freq * 0.6e-12)
    assert fast == pytest.approx(0.6e-12, rel=1e-3)
    assert branch == pytest.approx(0.0, abs=1e-16)
    assert error < 1e-3


def test_load_capacitance_interpolates_and_bounds():
    freq, admittance = blocks.read_admittance(f"{CASES}/model_load_admittance.data")
    slow = blocks.load_capacitance(freq, admittance, 1e4)
    fast = blocks.load_capacitance(freq, admittance, 1e8)
    assert slow == pytest.approx(0.70e-12, rel=0.01)
    assert fast == pytest.approx(0.41e-12, rel=0.01)
    with pytest.raises(BlockError):
        blocks.load_capacitance(freq, admittance, 1e9)


def test_garbled_admittance_raises():
    with pytest.raises(BlockError):
        blocks.read_admittance(f"{CASES}/model_admittance_garbled.data")
    with pytest.raises(BlockError):
        blocks.read_admittance(f"{CASES}/no_such_file.data")


def test_inductive_load_raises():
    freq = np.logspace(4, 8, 81)
    with pytest.raises(BlockError):
        blocks.fit_branch(freq, 1 / (2j * math.pi * freq * 1e-6))


# PRINTED VALUES

def test_printed_values():
    log = open(f"{CASES}/model_op.log").read()
    assert blocks.printed(log, "i(vsense)") == pytest.approx(1.212197e-4)
    assert blocks.printed(log, "v(vmid)") == pytest.approx(0.8985347)
    with pytest.raises(BlockError):
        blocks.printed(log, "v(vctrl)")
    with pytest.raises(BlockError):
        blocks.printed(open(f"{CASES}/model_op_garbled.log").read(), "i(vsense)")
    with pytest.raises(BlockError):
        blocks.printed(log + log, "v(vmid)")


# DIVIDER DELAY

def chain(delays, stop=12e-9, step=1e-12):
    period = 1 / 3.2e9
    time = np.arange(0, stop, step)
    tank = 0.6 * np.sin(2 * math.pi * time / period)
    to_i = [k * period + delays[0] for k in range(1, int(stop / period))]
    to_ck0 = [at + delays[1] for at in to_i]
    to_clock1 = [at + delays[2] for at in to_ck0]
    to_clock2 = every_other(to_clock1, delays[3])
    to_clock3 = every_other(to_clock2, delays[4])
    to_clock4 = every_other(to_clock3, delays[5])
    to_fb = every_other(to_clock4, delays[6])
    i_wave = toggles(time, to_i, 0.3, 0.8)
    waves = {"tankp": (time, 0.8 + tank / 2), "tankn": (time, 0.8 - tank / 2),
             "ip": (time, i_wave), "in": (time, 1.1 - i_wave),
             # ck0_raw starts high so that the divider's input inverter starts low.
             "ck0_raw": (time, 1.8 - toggles(time, to_ck0)),
             "xfb.clock1": (time, toggles(time, to_clock1)), "xfb.clock2": (time, toggles(time, to_clock2)),
             "xfb.clock3": (time, toggles(time, to_clock3)), "xfb.clock4": (time, toggles(time, to_clock4)),
             "fb_clk": (time, toggles(time, to_fb))}
    return waves


def test_chain_delay_known():
    delays = [45e-12, 190e-12, 90e-12, 95e-12, 115e-12, 110e-12, 230e-12]
    total, stages = blocks.chain_delay(chain(delays), 1.8)
    assert total == pytest.approx(sum(delays), abs=0.5e-12)
    assert stages["xfb.clock4"] == pytest.approx(delays[6], abs=0.5e-12)
    assert stages["tankp"] == pytest.approx(delays[0], abs=0.5e-12)


def test_chain_without_fb_edge_raises():
    waves = chain([45e-12, 190e-12, 90e-12, 95e-12, 115e-12, 110e-12, 230e-12])
    time, _ = waves["fb_clk"]
    waves["fb_clk"] = (time, np.zeros_like(time))
    with pytest.raises(BlockError):
        blocks.chain_delay(waves, 1.8)


# OSCILLATOR

def test_tank_frequency_and_amplitude():
    time = np.arange(0, 12e-9, 2e-12)
    swing = 0.62 * np.sin(2 * math.pi * 3.17e9 * time)
    waves = {"tankp": (time, 0.8 + swing / 2), "tankn": (time, 0.8 - swing / 2)}
    assert blocks.tank_frequency(waves) == pytest.approx(3.17e9, rel=1e-4)
    assert blocks.tank_amplitude(waves) == pytest.approx(0.62, rel=0.01)


def test_tank_frequency_over_an_earlier_stop():
    time = np.arange(0, 9e-9, 2e-12)
    early, late = 3.1e9, 3.3e9
    phase = np.where(time < 6e-9, early * time, early * 6e-9 + late * (time - 6e-9))
    swing = 0.6 * np.sin(2 * math.pi * phase)
    waves = {"tankp": (time, 0.8 + swing / 2), "tankn": (time, 0.8 - swing / 2)}
    assert blocks.tank_frequency(waves, stop=6e-9) == pytest.approx(early, rel=1e-3)
    assert blocks.tank_frequency(waves) == pytest.approx((early * 1.5 + late * 3) / 4.5, rel=5e-3)
    with pytest.raises(MeasureError):
        blocks.tank_frequency(waves, stop=0.5e-9)
