import numpy as np
import pytest

from iscorr import extract, kit, testbench


def bench_at(corner):
    return testbench.Bench(None, "sg13g2_IOPadOut4mA", [], corner, "", "unused.spi")


@pytest.mark.parametrize("name, expected", [("typ", (-3.9, 7.2)), ("slow", (-4.2, 7.2)), ("fast", (-3.6, 7.2))])
def test_each_corner_sweeps_both_table_axes_over_the_table_range(name, expected):
    corner = kit.corner(name)
    low, high = bench_at(corner).sweep_range()
    assert (low, high) == pytest.approx(expected, abs=1e-12)
    assert low <= testbench.TABLE_RANGE[0] and high >= testbench.TABLE_RANGE[1]
    assert low <= corner.iovdd - testbench.TABLE_RANGE[1] and high >= corner.iovdd - testbench.TABLE_RANGE[0]


def test_a_higher_iovdd_widens_the_sweep_upward():
    corner = kit.Corner("trial", "ff", 1.32, 4.0, -40.0)
    low, high = bench_at(corner).sweep_range()
    assert (low, high) == pytest.approx((-3.6, 7.6), abs=1e-12)


def test_grid_spans_the_table_range_with_the_refined_points_of_each_corner():
    corners = [kit.corner(name) for name in ("typ", "slow", "fast")]
    results = [{"iv": {"off": {"v": np.array([0.1234, 5.0017])}}} for _ in corners]
    grid = extract.table_grid(results, corners)
    assert grid[0] == pytest.approx(testbench.TABLE_RANGE[0], abs=1e-12)
    assert grid[-1] == pytest.approx(testbench.TABLE_RANGE[1], abs=1e-12)
    assert np.all(np.diff(grid) > 0)
    for corner in corners:
        for volts in (0.1234, 5.0017):
            assert np.min(np.abs(grid - volts)) < 1e-9
            assert np.min(np.abs(grid - round(corner.iovdd - volts, 6))) < 1e-9
    assert len(grid) == int(round((testbench.TABLE_RANGE[1] - testbench.TABLE_RANGE[0]) / testbench.STEP)) + 1 + 2 + 6
