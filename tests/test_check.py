import math
from pathlib import Path

import numpy as np
import pytest

from iscorr import IscorrError, check, extract
from iscorr.ibis import model as ibis

CASES = Path(__file__).parent / "cases"
BAD = CASES / "bad"
FF = 1e-15


# network files

def test_network_without_the_subcircuit_is_refused():
    for name in ("no_network.cir", "network_without_probe.cir"):
        with pytest.raises(IscorrError, match="has no subcircuit 'network pad probe'"):
            check.read_network(BAD / name)


def test_missing_network_file_is_refused():
    with pytest.raises(IscorrError, match="absent.cir does not exist"):
        check.read_network(BAD / "absent.cir")


def test_check_points_are_the_cases_folder():
    paths = check.networks()
    assert paths
    assert all(path.parent == CASES and path.suffix == ".cir" for path in paths)
    with pytest.raises(IscorrError, match="no_network.cir has no subcircuit"):
        check.networks([CASES / "lumped_load.cir", BAD / "no_network.cir"])


# C_comp score

@pytest.mark.parametrize("model, measured", [(1.05e-12, 1e-12), (0.95e-12, 1e-12), (110 * FF, 100 * FF), (90 * FF, 100 * FF)])
def test_ccomp_score_at_the_allowance(model, measured):
    assert check.ccomp_score(model, measured) == pytest.approx(100.0, rel=1e-9)


@pytest.mark.parametrize("model, measured", [(1.0501e-12, 1e-12), (0.9499e-12, 1e-12), (110.01 * FF, 100 * FF), (89.99 * FF, 100 * FF)])
def test_ccomp_score_just_past_the_allowance(model, measured):
    assert 100.0 < check.ccomp_score(model, measured) < 100.5


def test_ccomp_score_floor_against_share():
    assert check.ccomp_score(105 * FF, 100 * FF) == pytest.approx(50.0)
    assert check.ccomp_score(205 * FF, 200 * FF) == pytest.approx(50.0)
    assert check.ccomp_score(410 * FF, 400 * FF) == pytest.approx(50.0)
    assert check.ccomp_score(400 * FF, 410 * FF) == pytest.approx(10 / 20.5 * 100)


def test_ccomp_mean_leaves_out_an_outlier():
    bias = np.array([0.33, 0.66, 0.99, 1.32, 1.65])
    mean, outliers = extract.ccomp_mean(bias, np.array([200.0, 200.0, 250.0, 200.0, 200.0]) * FF)
    assert mean == pytest.approx(200 * FF)
    assert outliers == [(0.99, pytest.approx(250 * FF), pytest.approx(200 * FF))]
    mean, outliers = extract.ccomp_mean(bias, np.array([200.0, 200.0, 230.0, 200.0, 200.0]) * FF)
    assert mean == pytest.approx(206 * FF)
    assert outliers == []


# figures

def point(network, rise=0.0, well_posed=True, failure=""):
    errors = {"rise_pct": rise, "fall_pct": 1.0, "duty_pct": -0.5, "high_mv": 3.0, "low_mv": -2.0}
    if failure:
        errors.update(rise_pct=math.nan, fall_pct=math.nan, duty_pct=math.nan)
    return check.Point(network, reasons=[] if well_posed else ["settling limit: the probe moves 12 mV"], errors=errors,
                       failure=failure)


def result(*points, iv=None):
    return {"points": list(points), "ccomp": {"score": 42.0},
            "iv": {"pulldown": {"error_pct": 0.05}, "pullup": {"error_pct": 0.12}} if iv is None else iv}


def test_figures_pick_the_largest_magnitude():
    for rises in ((-3.0, 2.0), (2.0, -3.0)):
        found = check.figures(result(point("lumped_load", rises[0]), point("long_line", rises[1])))
        assert found["rise_error_pct"] == 3.0
    found = check.figures(result(point("lumped_load"), point("long_line")))
    assert found["high_error_mv"] == 3.0
    assert found["low_error_mv"] == 2.0
    assert found["ccomp_error_score"] == 42.0
    assert found["iv_midpoint_error_pct"] == 0.12
    assert found["well_posed_points"] == 2


def test_figures_ignore_ill_posed_points():
    found = check.figures(result(point("lumped_load", 1.0), point("long_line", 40.0, well_posed=False)))
    assert found["rise_error_pct"] == 1.0
    assert found["well_posed_points"] == 1


def test_figures_without_a_well_posed_point():
    found = check.figures(result(point("long_line", 1.0, well_posed=False), iv={}))
    assert all(math.isnan(found[name]) for name, _ in check.FIGURES)
    assert math.isnan(found["iv_midpoint_error_pct"])
    assert found["well_posed_points"] == 0


def test_failed_model_metric_gives_nan():
    found = check.figures(result(point("lumped_load", 1.0), point("long_line", failure="model waveform: no rising edge")))
    assert math.isnan(found["rise_error_pct"])
    assert math.isnan(found["duty_error_pct"])
    assert found["high_error_mv"] == 3.0


def test_figures_keep_networks_of_the_same_stem():
    found = check.figures(result(point("load", -4.0), point("load", 1.0)))
    assert found["rise_error_pct"] == 4.0


# columns

def test_has_column():
    volts = np.linspace(-3.3, 6.6, 5)
    empty = np.full_like(volts, np.nan)
    model = ibis.Model("synthetic", "Output", c_comp={"typ": 0.2e-12},
                       pulldown=ibis.Table(volts, volts / 40, empty, volts / 35),
                       pullup=ibis.Table(volts, -volts / 60, empty, empty),
                       gnd_clamp=ibis.Table(volts, volts * 1e-3, volts * 1e-3, volts * 1e-3))
    assert check.has_column(model, "typ")
    assert check.has_column(model, "max")
    assert not check.has_column(model, "min")


def test_ccomp_mean_keeps_the_neighbours_of_a_lone_outlier():
    bias = np.linspace(0.33, 2.97, 7)
    values = np.array([100e-15, 101e-15, 99e-15, 160e-15, 100e-15, 102e-15, 98e-15])
    mean, outliers = extract.ccomp_mean(bias, values)
    assert [round(outlier[0], 3) for outlier in outliers] == [round(bias[3], 3)]
    assert mean == pytest.approx(np.mean(np.delete(values, 3)))


def test_duplicate_network_names_are_refused(tmp_path):
    for folder in ("a", "b"):
        (tmp_path / folder).mkdir()
        (tmp_path / folder / "load.cir").write_text(".subckt network pad probe\nr1 pad probe 1\n.ends network\n")
    with pytest.raises(IscorrError, match="share a name: load"):
        check.networks([tmp_path / "a" / "load.cir", tmp_path / "b" / "load.cir"])


def ranked_model(values):
    return ibis.Model(name="sg13g2_IOPadOut4mA", model_type="Output", c_comp=values)


@pytest.mark.parametrize("measured, expected", [
    ({"typ": 2.0, "min": 3.0, "max": 1.0}, {"typ": 20e-15, "min": 30e-15, "max": 10e-15}),
    ({"typ": 2.0, "min": 1.0, "max": 3.0}, {"typ": 20e-15, "min": 10e-15, "max": 30e-15}),
])
def test_ccomp_paired_by_rank_without_corner_keyword(measured, expected):
    model = ranked_model({"typ": 20e-15, "min": 10e-15, "max": 30e-15})
    for column, value in expected.items():
        found, how = check.ccomp_for_corner(model, column, lambda: measured)
        assert found == pytest.approx(value)
        assert "rank" in how


def test_ccomp_from_corner_keyword():
    model = ranked_model({"typ": 20e-15, "min": 10e-15, "max": 30e-15})
    model.c_comp_corner = {"typ": 20e-15, "min": 30e-15, "max": 10e-15}
    assert check.ccomp_for_corner(model, "min", None) == (pytest.approx(30e-15), "[C Comp Corner]")
