import dataclasses

import pytest

from model import blocks, pll
from model.blocks import BlockError
from model.pll import Corner, ModelError


# LOCAL SLOPES

def test_local_slope_known():
    slopes = blocks.local_slopes({0.9: (3.198e9, 3.202e9)}, 0.05)
    assert slopes == [(0.9, pytest.approx(40e6))]


def test_local_slope_halves_with_twice_the_span():
    narrow = blocks.local_slopes({0.9: (3.198e9, 3.202e9)}, 0.05)[0][1]
    wide = blocks.local_slopes({0.9: (3.198e9, 3.202e9)}, 0.1)[0][1]
    assert wide == pytest.approx(narrow / 2)


def test_local_slopes_in_vctrl_order_with_their_sign():
    slopes = blocks.local_slopes({1.25: (3.2e9, 3.197e9), 0.55: (3.1e9, 3.106e9)}, 0.05)
    assert [centre for centre, _ in slopes] == [0.55, 1.25]
    assert slopes[0][1] == pytest.approx(60e6)
    assert slopes[1][1] == pytest.approx(-30e6)


@pytest.mark.parametrize("points, span", [({}, 0.05), ({0.9: (3.2e9, 3.21e9)}, 0.0), ({0.9: (float("nan"), 3.2e9)}, 0.05)])
def test_local_slopes_refuse_bad_input(points, span):
    with pytest.raises(BlockError):
        blocks.local_slopes(points, span)


# WINDOW FIGURES

def test_window_bandwidth_follows_kvco():
    corner = Corner.typical()
    results = pll.lock_window(corner, [{"kvco": 27.5e6}, {"kvco": 55e6}, {"kvco": 110e6}])
    bandwidths = [bandwidth for bandwidth, _ in results]
    assert bandwidths[0] < bandwidths[1] < bandwidths[2]
    assert results[1] == pytest.approx(pll.closed_loop(corner))
    assert 1.5 < bandwidths[1] / bandwidths[0] < 2.5


def test_window_takes_each_points_load():
    corner = Corner.typical()
    plain, loaded = pll.lock_window(corner, [{"c2": 0.5e-12}, {"c2": 2e-12}])
    assert loaded[1] > plain[1]


@pytest.mark.parametrize("order", [1, -1])
def test_window_extremes_in_either_order(order):
    results = [(1.2e6, 0.4), (2.1e6, 1.3), (1.7e6, 0.9)][::order]
    assert pll.window_extremes(results) == (1.2e6, 2.1e6, 1.3)


def test_window_extremes_keep_the_worst_peaking_apart_from_the_bandwidth():
    assert pll.window_extremes([(1.2e6, 1.4), (2.1e6, 0.2)]) == (1.2e6, 2.1e6, 1.4)


def test_empty_window_fails():
    with pytest.raises(ModelError):
        pll.lock_window(Corner.typical(), [])
    with pytest.raises(ModelError):
        pll.window_extremes([])


def test_window_point_with_unknown_field_fails():
    with pytest.raises(ModelError):
        pll.lock_window(Corner.typical(), [{"kvco_at": 55e6}])


def test_window_point_with_a_negative_gain_fails():
    with pytest.raises(ModelError):
        pll.lock_window(dataclasses.replace(Corner.typical()), [{"kvco": -5e6}])
