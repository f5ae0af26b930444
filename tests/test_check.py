import math
from pathlib import Path

import numpy as np
import pytest

from iscorr import IscorrError, check, checkpoint, extract, kit, metrics, networks, playback
from iscorr.ibis import model as ibis

CASES = Path(__file__).parent / "cases"
BAD = CASES / "bad"
FF = 1e-15


# network files

def test_network_without_the_subcircuit_is_refused():
    for name in ("no_network.cir", "network_without_probe.cir"):
        with pytest.raises(IscorrError, match="has no subcircuit 'network pad probe'"):
            networks.read_network(BAD / name)


def test_missing_network_file_is_refused():
    with pytest.raises(IscorrError, match="absent.cir does not exist"):
        networks.read_network(BAD / "absent.cir")


def test_check_points_are_the_cases_folder():
    paths = networks.networks()
    assert paths
    assert all(path.parent == CASES and path.suffix == ".cir" for path in paths)
    with pytest.raises(IscorrError, match="no_network.cir has no subcircuit"):
        networks.networks([CASES / "lumped_load.cir", BAD / "no_network.cir"])


def gate_folder(tmp_path, body):
    folder = tmp_path / "cases"
    (folder / "terminations").mkdir(parents=True)
    (folder / "tline_probe.cir").write_text((CASES / "tline_probe.cir").read_text())
    (folder / "edited.cir").write_text(f".subckt network pad probe\n{body}\n.ends network\n")
    return folder


def test_gate_networks_have_the_form():
    found = {path.stem: networks.network_form(path.read_text()) for path in networks.networks()}
    assert found["tline_probe"] == pytest.approx((22.0, 50.0, 1e-9, 2e-12), rel=1e-9, abs=0)
    assert found["r0_z90_td3n_c20"] == pytest.approx((0.0, 90.0, 3e-9, 20e-12), rel=1e-9, abs=0)
    assert len(found) >= 12


def test_gate_list_is_the_written_rule():
    import importlib.util

    spec = importlib.util.spec_from_file_location("gate_networks", CASES / "gate_networks.py")
    rule = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(rule)
    for name, text in rule.networks().items():
        assert (CASES / f"{name}.cir").read_text() == text
    columns = list(zip(*rule.ARRAY))
    for first in range(4):
        for second in range(first + 1, 4):
            assert len(set(zip(columns[first], columns[second]))) == 9


@pytest.mark.parametrize("body, reason", [
    ("rseries pad near 22\ntline near 0 probe 0 z0=50 td=1n\ncprobe probe 0 2p\nrterm probe 0 10meg", "rterm is a DC path at the far end"),
    ("rseries pad near 22\ntline near 0 probe 0 z0=50 td=1n\ncprobe probe 0 2p\nlwire probe 0 1n", "lwire is no element of the form"),
    ("rseries pad near 22\ntline near 0 mid 0 z0=50 td=1n\ntsecond mid 0 probe 0 z0=50 td=1n\ncprobe probe 0 2p", "one lossless line, this network has 2"),
    ("rseries pad near 22\ntline near 0 probe 0 z0=50 td=1n\ncprobe probe 0 2p\ncnear near 0 1p", "one capacitance from probe to ground"),
    ("rseries pad near 22\ntline near 0 probe 0 z0=50\ncprobe probe 0 2p", "tline needs z0 and td"),
    ("rshunt pad 0 1k\ntline pad 0 probe 0 z0=50 td=1n\ncprobe probe 0 2p", "rshunt is outside the form"),
])
def test_network_just_outside_the_form_is_refused_from_the_gate(tmp_path, body, reason):
    folder = gate_folder(tmp_path, body)
    with pytest.raises(IscorrError) as caught:
        networks.networks(folder=folder)
    message = str(caught.value)
    assert "edited.cir is not of the specification's network form" in message
    assert reason in message
    assert "belongs in" in message and "terminations" in message


def test_network_of_the_form_without_series_resistor_is_taken(tmp_path):
    folder = gate_folder(tmp_path, "tline pad 0 probe 0 z0=30 td=50p\ncprobe probe 0 0.5p")
    assert [path.stem for path in networks.networks(folder=folder)] == ["edited", "tline_probe"]


def test_study_refuses_a_network_of_the_gate_form(tmp_path):
    folder = tmp_path / "terminations"
    folder.mkdir()
    (folder / "load_150r.cir").write_text((CASES / "terminations" / "load_150r.cir").read_text())
    assert [path.stem for path in networks.study_networks(folder)] == ["load_150r"]
    (folder / "tline_probe.cir").write_text((CASES / "tline_probe.cir").read_text())
    with pytest.raises(IscorrError, match="tline_probe.cir has the specification's network form, so it belongs to the gate"):
        networks.study_networks(folder)


def test_study_without_networks_fails(tmp_path):
    with pytest.raises(IscorrError, match="the termination study has no network"):
        networks.study_networks(tmp_path)


def test_every_termination_has_a_dc_path_at_the_far_end():
    for path in networks.study_networks():
        with pytest.raises(IscorrError, match="DC path at the far end"):
            networks.network_form(path.read_text())


# study misses

def study_point(network, ill=(), **errors):
    point = checkpoint.Point(network, ill_posed={metric: ["crossed 3 times"] if metric in ill else [] for metric in metrics.METRICS})
    point.errors = {"rise_pct": 0.5, "fall_pct": -0.5, "duty_pct": 0.1, "high_mv": 0.2, "low_mv": 0.1, **errors}
    return point


def test_study_misses_take_the_bounds_just_past_each_limit():
    bounds = kit.bounds()
    result = {"study": [study_point("a", fall_pct=5.0, rise_pct=-5.001), study_point("b", high_mv=20.0, low_mv=-20.01),
                        study_point("c", ill=("fall",), fall_pct=9.7), study_point("d", duty_pct=math.nan)]}
    assert check.study_misses(result, bounds) == [("a", "rise", -5.001), ("b", "low", -20.01), ("d", "duty", pytest.approx(math.nan, nan_ok=True))]


def test_study_misses_need_a_bound_for_every_figure():
    bounds = {name: value for name, value in kit.bounds().items() if name != "fall_error_pct"}
    with pytest.raises(IscorrError, match="no bound for fall_error_pct"):
        check.study_misses({"study": [study_point("a")]}, bounds)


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
    assert mean == pytest.approx(200 * FF, rel=1e-9, abs=0)
    assert outliers == [(0.99, pytest.approx(250 * FF, rel=1e-9, abs=0), pytest.approx(200 * FF, rel=1e-9, abs=0))]
    mean, outliers = extract.ccomp_mean(bias, np.array([200.0, 200.0, 230.0, 200.0, 200.0]) * FF)
    assert mean == pytest.approx(206 * FF, rel=1e-9, abs=0)
    assert outliers == []


# figures

def point(network, rise=0.0, fall=1.0, ill=(), failure=""):
    errors = {"rise_pct": rise, "fall_pct": fall, "duty_pct": -0.5, "high_mv": 3.0, "low_mv": -2.0}
    if failure:
        errors.update(rise_pct=math.nan, fall_pct=math.nan, duty_pct=math.nan)
    ill_posed = {metric: ["80 % rising crossing moves 12 %"] if metric in ill else [] for metric in metrics.METRICS}
    return checkpoint.Point(network, ill_posed=ill_posed, errors=errors, failure=failure)


def result(*points, iv=None, score=42.0):
    return {"points": list(points), "ccomp": {"score": score},
            "iv": {"pulldown": {"error_pct": 0.05}, "pullup": {"error_pct": 0.12}} if iv is None else iv}


def test_figures_pick_the_largest_magnitude():
    for rises in ((-3.0, 2.0), (2.0, -3.0)):
        found = check.figures(result(point("lumped_load", rises[0]), point("long_line", rises[1])))
        assert found["rise_error_pct"] == 3.0
    found = check.figures(result(point("lumped_load"), point("long_line")))
    assert found["high_error_mv"] == 3.0
    assert found["low_error_mv"] == 2.0
    assert found["ccomp_error_score"] == 42.0
    assert found["well_posed_points"] == 2


@pytest.mark.parametrize("pulldown, pullup", [(0.05, 0.12), (0.12, 0.05)])
def test_figures_pick_the_greatest_iv_error(pulldown, pullup):
    iv = {"pulldown": {"error_pct": pulldown}, "pullup": {"error_pct": pullup}, "gnd_clamp": {"error_pct": 0.01}}
    assert check.figures(result(point("lumped_load"), iv=iv))["iv_midpoint_error_pct"] == 0.12


def test_ill_posed_metric_leaves_the_others_gated():
    found = check.figures(result(point("lumped_load", 1.0), point("long_line", 40.0, fall=8.0, ill=("rise", "duty"))))
    assert found["rise_error_pct"] == 1.0
    assert found["fall_error_pct"] == 8.0
    assert found["well_posed_points"] == 1
    cases = check.worst_cases(result(point("lumped_load", 1.0), point("long_line", 40.0, fall=8.0, ill=("rise", "duty"))))
    assert cases["fall_error_pct"] == ("long_line", 8.0, 2)
    assert cases["rise_error_pct"] == ("lumped_load", 1.0, 1)


def test_figures_without_a_well_posed_point():
    found = check.figures(result(point("long_line", 1.0, ill=metrics.METRICS), iv={}))
    assert all(math.isnan(found[name]) for name in check.FIGURES)
    assert math.isnan(found["iv_midpoint_error_pct"])
    assert found["well_posed_points"] == 0


def test_failed_model_metric_gives_nan():
    found = check.figures(result(point("lumped_load", 1.0), point("long_line", failure="model deck: Timestep too small")))
    assert math.isnan(found["rise_error_pct"])
    assert math.isnan(found["duty_error_pct"])
    assert found["high_error_mv"] == 3.0


def test_figures_keep_networks_of_the_same_stem():
    found = check.figures(result(point("load", -4.0), point("load", 1.0)))
    assert found["rise_error_pct"] == 4.0


# verdict

BOUNDS = {"rise_error_pct": (None, 5), "fall_error_pct": (None, 5), "duty_error_pct": (None, 5), "high_error_mv": (None, 20),
          "low_error_mv": (None, 20), "ccomp_error_score": (None, 100), "iv_midpoint_error_pct": (None, 0.2),
          "well_posed_points": (3, None)}


def three(**errors):
    points = [point(name) for name in ("a", "b", "c")]
    points[1].errors.update(errors)
    return points


def test_verdict_pass():
    assert check.verdict(result(*three(rise_pct=-4.99, high_mv=19.9)), BOUNDS, 3) == ("pass", [])


@pytest.mark.parametrize("key, value, figure", [("rise_pct", 5.001, "rise_error_pct"), ("fall_pct", -5.001, "fall_error_pct"),
                                                ("duty_pct", 5.001, "duty_error_pct"), ("high_mv", -20.01, "high_error_mv"),
                                                ("low_mv", 20.01, "low_error_mv")])
def test_verdict_miss_just_past_each_metric_bound(key, value, figure):
    state, reasons = check.verdict(result(*three(**{key: value})), BOUNDS, 3)
    assert state == "miss"
    assert reasons == [f"{figure} is {abs(value):.4g} on b, at most {BOUNDS[figure][1]:g}"]


def test_verdict_miss_just_past_the_ccomp_and_iv_bounds():
    assert check.verdict(result(*three(), score=100.01), BOUNDS, 3)[0] == "miss"
    assert check.verdict(result(*three(), score=99.99), BOUNDS, 3)[0] == "pass"
    iv = {"pulldown": {"error_pct": 0.2001}}
    assert check.verdict(result(*three(), iv=iv), BOUNDS, 3)[1] == ["iv_midpoint_error_pct is 0.2001, at most 0.2"]


def test_verdict_undecided_with_too_few_well_posed_points():
    points = three()
    points[2].ill_posed["fall"] = ["20 % falling crossing moves 7.3 %"]
    assert check.verdict(result(*points), BOUNDS, 3) == ("undecided", ["fall has 2 well-posed points, 3 needed"])
    assert check.verdict(result(*points), BOUNDS, 2) == ("pass", [])


def test_verdict_single_ill_posed_network_is_undecided():
    state, reasons = check.verdict(result(point("tline_probe", ill=("rise", "duty"))), BOUNDS, 1)
    assert state == "undecided"
    assert reasons == ["rise has 0 well-posed points, 1 needed", "duty has 0 well-posed points, 1 needed"]


def test_verdict_a_miss_decides_over_too_few_points():
    points = three(fall_pct=9.7)
    points[0].ill_posed["rise"] = ["80 % rising crossing moves 24 %"]
    assert check.verdict(result(*points), BOUNDS, 3)[0] == "miss"


def test_verdict_model_that_cannot_be_measured_is_a_miss():
    points = three()
    points[1] = point("b", failure="model deck: Timestep too small")
    state, reasons = check.verdict(result(*points), BOUNDS, 3)
    assert state == "miss"
    assert "rise_error_pct has no value: the model could not be measured on b" in reasons


def test_verdict_needs_a_bound_for_every_figure():
    bounds = {key: value for key, value in BOUNDS.items() if key != "duty_error_pct"}
    with pytest.raises(IscorrError, match="no bound for duty_error_pct"):
        check.verdict(result(*three()), bounds, 3)


def test_bounds_of_the_limits_file():
    found = kit.bounds()
    assert found["rise_error_pct"] == (None, 5)
    assert found["high_error_mv"] == (None, 20)
    assert found["well_posed_points"] == (3, None)
    assert found.keys() == BOUNDS.keys()


def test_bounds_that_disagree_between_pads_are_refused(tmp_path):
    rows = "\n".join(f'[[spec]]\nname = "{pad}_rise"\nfigure = "{pad}.rise_error_pct"\nmax = {bound}\n'
                     for pad, bound in (("Out4mA", 5), ("Out16mA", 6)))
    (tmp_path / "limits.toml").write_text(rows)
    with pytest.raises(IscorrError, match="rise_error_pct disagree"):
        kit.bounds(tmp_path / "limits.toml")
    (tmp_path / "garbled.toml").write_text("[[spec]\nname = ")
    with pytest.raises(IscorrError, match="garbled.toml"):
        kit.bounds(tmp_path / "garbled.toml")
    with pytest.raises(IscorrError, match="missing"):
        kit.bounds(tmp_path / "absent.toml")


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
    assert mean == pytest.approx(np.mean(np.delete(values, 3)), rel=1e-9, abs=0)


def test_duplicate_network_names_are_refused(tmp_path):
    for folder in ("a", "b"):
        (tmp_path / folder).mkdir()
        (tmp_path / folder / "load.cir").write_text(".subckt network pad probe\nr1 pad probe 1\n.ends network\n")
    with pytest.raises(IscorrError, match="share a name: load"):
        networks.networks([tmp_path / "a" / "load.cir", tmp_path / "b" / "load.cir"])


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
        assert found == pytest.approx(value, rel=1e-9, abs=0)
        assert "rank" in how


def test_ccomp_from_corner_keyword():
    model = ranked_model({"typ": 20e-15, "min": 10e-15, "max": 30e-15})
    model.c_comp_corner = {"typ": 20e-15, "min": 30e-15, "max": 10e-15}
    assert check.ccomp_for_corner(model, "min", None) == (pytest.approx(30e-15, rel=1e-9, abs=0), "[C Comp Corner]")


def test_ccomp_from_corner_keyword_for_each_column():
    model = ranked_model({"typ": 20e-15, "min": 10e-15, "max": 30e-15})
    model.c_comp_corner = {"typ": 20e-15, "min": 30e-15, "max": 10e-15}
    for column in ("typ", "min", "max"):
        found, _ = check.ccomp_for_corner(model, column, None)
        assert found == pytest.approx(model.c_comp_corner[column], rel=1e-9, abs=0)
    model.c_comp_corner["max"] = math.nan
    assert check.ccomp_for_corner(model, "max", None)[0] == pytest.approx(20e-15, rel=1e-9, abs=0)


# I-V midpoints

VCC = 3.3
VOLTS = np.linspace(-3.3, 6.6, 10)
CURRENTS = {
    "pulldown": lambda x: x / 40,
    "pullup": lambda x: -x / 60,
    "gnd_clamp": lambda x: 1e-3 * x - 1e-4,
    "power_clamp": lambda x: 2e-3 * x + 1e-4,
}

# one planted difference per table, at a midpoint given in table coordinates; the pull-up and the power clamp
# are tabulated against VCC minus the pad voltage, so their sweeps are planted at VCC minus the midpoint
PLANTED = {"pulldown": (2.75, 2e-3), "pullup": (-0.55, -1.5e-3), "gnd_clamp": (0.55, -3e-4), "power_clamp": (3.85, 4e-4)}


class LinearBench:
    """Fresh sweeps of a pad whose tables are linear, with the PLANTED differences."""

    def sweep_range(self):
        return -1.0, 6.0

    def iv_points(self, state, voltages):
        v = np.asarray(voltages, dtype=float)
        off = 1e-4 * v + 2e-5
        pad = {"low": CURRENTS["pulldown"](v) + off, "high": CURRENTS["pullup"](VCC - v) + off, "off": off}[state]
        found = {"v": v, "pad": pad, "gnd": CURRENTS["gnd_clamp"](v), "power": CURRENTS["power_clamp"](VCC - v)}
        planted = {"low": [("pulldown", "pad", False)], "high": [("pullup", "pad", True)],
                   "off": [("gnd_clamp", "gnd", False), ("power_clamp", "power", True)]}[state]
        for name, key, referenced in planted:
            middle, amount = PLANTED[name]
            found[key] = found[key] + np.where(np.isclose(v, VCC - middle if referenced else middle), amount, 0.0)
        return found


def linear_column(**tables):
    found = {name: (VOLTS, current(VOLTS)) for name, current in CURRENTS.items()} | tables
    return playback.Column(found["pulldown"], found["pullup"], found["gnd_clamp"], found["power_clamp"], 0.0, VCC, [], [])


def test_iv_midpoints_finds_the_planted_differences():
    found = check.iv_midpoints(LinearBench(), linear_column())
    assert set(found) == set(CURRENTS)
    for name, (middle, amount) in PLANTED.items():
        scale = np.max(np.abs(CURRENTS[name](VOLTS)))
        entry = found[name]
        assert entry["points"] == 6
        assert entry["at"] == pytest.approx(middle, rel=1e-9)
        assert entry["table"] == pytest.approx(CURRENTS[name](middle), rel=1e-9, abs=0)
        assert entry["fresh"] == pytest.approx(CURRENTS[name](middle) + amount, rel=1e-9, abs=0)
        assert entry["error_pct"] == pytest.approx(abs(amount) / scale * 100, rel=1e-6)


def test_iv_midpoints_skips_a_missing_table():
    found = check.iv_midpoints(LinearBench(), linear_column(gnd_clamp=None, power_clamp=None))
    assert set(found) == {"pulldown", "pullup"}


def test_iv_midpoints_refuses_a_table_of_zeros():
    with pytest.raises(IscorrError, match="pullup table holds only zeros"):
        check.iv_midpoints(LinearBench(), linear_column(pullup=(VOLTS, np.zeros_like(VOLTS))))


def test_check_job_refuses_an_unknown_part():
    with pytest.raises(IscorrError, match="unknown part tabels"):
        check.check_job("sg13g2_IOPadOut4mA", [], "typ", None, ("tabels", None), None)


def test_corner_result_keeps_the_order_of_its_jobs():
    heading = {"pad": "sg13g2_IOPadOut4mA", "corner": "slow", "column": "min", "pairing": "[C Comp Corner]", "method": "two waveforms"}
    outcomes = [("playback", heading | {"point": checkpoint.Point("r0_z90_td3n_c20")}),
                ("tables", heading | {"iv": {"pulldown": {}}, "ccomp": {"score": 4.4}}),
                ("study", heading | {"point": checkpoint.Point("load_150r")}),
                ("playback", heading | {"point": checkpoint.Point("lumped_load")})]
    result = check.corner_result(outcomes)
    assert [point.network for point in result["points"]] == ["r0_z90_td3n_c20", "lumped_load"]
    assert [point.network for point in result["study"]] == ["load_150r"]
    assert result["ccomp"] == {"score": 4.4} and result["column"] == "min"
