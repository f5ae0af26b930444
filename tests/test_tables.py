import math

import numpy as np
import pytest

from iscorr import IscorrError
from iscorr.tables import interpolate, place_iv, place_vt

X = np.array([0.0, 1.0, 2.0, 4.0])
Y = np.array([0.0, 10.0, 30.0, 70.0])


def fit_error(x, column, chosen, scale):
    return np.abs(np.interp(x, x[chosen], column[chosen]) - column).max() / scale


# interpolation

def test_interpolate_between_points():
    assert interpolate(X, Y, 0.5) == pytest.approx(5.0)
    assert interpolate(X, Y, 1.25) == pytest.approx(15.0)


def test_interpolate_last_interval_and_last_point():
    assert interpolate(X, Y, 3.0) == pytest.approx(50.0)
    assert interpolate(X, Y, 4.0) == pytest.approx(70.0)
    assert interpolate(X, Y, 0.0) == pytest.approx(0.0)


def test_interpolate_array():
    assert interpolate(X, Y, [0.5, 3.0, 4.0]) == pytest.approx([5.0, 50.0, 70.0])


@pytest.mark.parametrize("at", [4.0001, -1e-9, [1.0, 5.0], math.nan])
def test_interpolate_refuses_outside(at):
    with pytest.raises(IscorrError, match="outside"):
        interpolate(X, Y, at)


def test_interpolate_corners_apart():
    # typ, min and max differ at every voltage, so a column mix-up shows
    voltage = np.array([0.0, 1.0, 2.0, 3.3])
    table = {
        "typ": np.array([1e-3, 12e-3, 20e-3, 24e-3]),
        "min": np.array([0.5e-3, 8e-3, 13e-3, 15e-3]),
        "max": np.array([2e-3, 17e-3, 29e-3, 36e-3]),
    }
    expected = {"typ": 22e-3, "min": 14e-3, "max": 32.5e-3}
    at = 2.0 + 1.3 * 0.5
    for name, column in table.items():
        assert interpolate(voltage, column, at) == pytest.approx(expected[name], rel=1e-9, abs=0)
    together = interpolate(voltage, np.column_stack(list(table.values())), [at, 1.5, 0.25, 3.04])
    assert together.shape == (4, 3)
    assert together[0] == pytest.approx(list(expected.values()), rel=1e-9, abs=0)
    assert together[1] == pytest.approx([16e-3, 10.5e-3, 23e-3], rel=1e-9, abs=0)
    assert together[2] == pytest.approx([3.75e-3, 2.375e-3, 5.75e-3], rel=1e-9, abs=0)
    assert together[3] == pytest.approx([23.2e-3, 14.6e-3, 34.6e-3], rel=1e-9, abs=0)


@pytest.mark.parametrize("x, y", [
    ([0.0, 1.0, 1.0, 2.0], [0.0, 1.0, 2.0, 3.0]),
    ([0.0, 2.0, 1.0, 3.0], [0.0, 1.0, 2.0, 3.0]),
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([0.0, math.nan, 2.0], [0.0, 1.0, 2.0]),
    ([0.0, 1.0, 2.0], [0.0, math.nan, 2.0]),
])
def test_interpolate_refuses_bad_table(x, y):
    with pytest.raises(IscorrError):
        interpolate(x, y, 0.5)


# placement

def knee_columns():
    # a saturating pull-down and a clamp with a 10 mV wide knee at 2 V
    voltage = np.linspace(-1.0, 4.0, 501)
    saturating = 0.04 * np.tanh(voltage / 0.4)
    clamp = 0.05 * 0.01 * np.logaddexp(0.0, (voltage - 2.0) / 0.01)
    return voltage, [saturating, clamp]


def test_place_iv_meets_tolerance_at_the_knee():
    voltage, columns = knee_columns()
    chosen, error = place_iv(voltage, columns, 100)
    assert error <= 0.002
    assert len(chosen) <= 100
    assert np.all(np.diff(chosen) > 0)
    for column in columns:
        assert fit_error(voltage, column, chosen, np.abs(column).max()) <= 0.002
    assert np.any(np.abs(voltage[chosen] - 2.0) <= 0.02)


def test_place_iv_keeps_ends_and_required_points():
    voltage, columns = knee_columns()
    chosen, _ = place_iv(voltage, columns, 100, must=(1.234, 3.3))
    picked = voltage[chosen]
    assert picked[0] == voltage[0] and picked[-1] == voltage[-1]
    assert np.any(np.isclose(picked, 1.23)) and np.any(np.isclose(picked, 3.3))


def test_place_iv_reports_error_when_points_run_out():
    voltage, columns = knee_columns()
    chosen, error = place_iv(voltage, columns, max_points=5)
    assert len(chosen) == 5
    assert error > 0.002
    worst = max(fit_error(voltage, column, chosen, np.abs(column).max()) for column in columns)
    assert error == pytest.approx(worst)


def test_place_iv_refusals():
    voltage, columns = knee_columns()
    with pytest.raises(IscorrError, match="outside"):
        place_iv(voltage, columns, 100, must=(4.5,))
    with pytest.raises(IscorrError, match="max_points"):
        place_iv(voltage, columns, max_points=3, must=(1.0, 2.0))
    with pytest.raises(IscorrError):
        place_iv(voltage, [columns[0], columns[1][:-1]], 100)


def test_place_iv_needs_its_row_limit():
    voltage, columns = knee_columns()
    with pytest.raises(TypeError, match="max_points"):
        place_iv(voltage, columns)


def test_place_iv_at_and_one_row_short_of_the_rows_it_needs():
    voltage, columns = knee_columns()
    needed = len(place_iv(voltage, columns, 100)[0])
    assert needed < 100
    chosen, error = place_iv(voltage, columns, needed)
    assert len(chosen) == needed and error <= 0.002
    chosen, error = place_iv(voltage, columns, needed - 1)
    assert len(chosen) == needed - 1 and error > 0.002


def test_place_iv_with_required_points_at_and_past_the_row_limit():
    voltage, columns = knee_columns()
    chosen, _ = place_iv(voltage, columns, 4, must=(1.0, 2.0))
    assert list(voltage[chosen]) == pytest.approx([-1.0, 1.0, 2.0, 4.0], rel=0, abs=1e-12)
    with pytest.raises(IscorrError, match="the end and required points number 5, more than max_points 4"):
        place_iv(voltage, columns, 4, must=(1.0, 2.0, 3.0))


def test_place_vt_meets_tolerance_on_ringing():
    time = np.linspace(0.0, 10e-9, 5001)
    rising = 3.3 * (1 - np.exp(-time / 0.4e-9) * np.cos(2 * np.pi * time / 1.5e-9))
    falling = 3.3 * np.exp(-time / 0.6e-9)
    chosen, error = place_vt(time, [rising, falling])
    assert error <= 0.002
    assert len(chosen) <= 1000
    assert chosen[0] == 0 and chosen[-1] == time.size - 1
    for column in (rising, falling):
        assert fit_error(time, column, chosen, np.ptp(column)) <= 0.002


def test_place_vt_reports_error_when_points_run_out():
    time = np.linspace(0.0, 10e-9, 5001)
    rising = 3.3 * (1 - np.exp(-time / 0.4e-9) * np.cos(2 * np.pi * time / 1.5e-9))
    chosen, error = place_vt(time, [rising], max_points=8)
    assert len(chosen) == 8
    assert error == pytest.approx(fit_error(time, rising, chosen, np.ptp(rising)))
    assert error > 0.002
