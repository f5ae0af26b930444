import importlib.util
import math

import numpy as np
import pytest

from iscorr import IscorrError, kit, playback

SPEC = importlib.util.spec_from_file_location("termination_study", kit.ROOT / "bench" / "termination_study.py")
study = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(study)

NS = 1e-9
VCC = 3.3
R_UP = 40.0
R_DOWN = 30.0


def test_largest_difference_in_both_orders():
    t = np.array([0.0, 1.0, 2.0, 3.0]) * NS
    first = (t, np.array([0.0, 0.2, 0.9, 1.0]))
    second = (t, np.array([0.0, 0.5, 0.8, 1.0]))
    assert study.largest_difference(first, second) == (pytest.approx(-0.3, abs=1e-12), 1.0 * NS)
    assert study.largest_difference(second, first) == (pytest.approx(0.3, abs=1e-12), 1.0 * NS)


def test_largest_difference_between_points_of_the_other_curve():
    coarse = (np.array([0.0, 2.0]) * NS, np.array([0.0, 1.0]))
    fine = (np.array([0.0, 0.5, 2.0]) * NS, np.array([0.0, 0.75, 1.0]))
    difference, at = study.largest_difference(fine, coarse)
    assert difference == pytest.approx(0.5, abs=1e-12)
    assert at == pytest.approx(0.5 * NS, rel=1e-12, abs=0)


def test_largest_difference_only_where_both_curves_run():
    short = (np.array([0.0, 1.0]) * NS, np.array([0.0, 0.0]))
    long = (np.array([0.0, 1.0, 5.0]) * NS, np.array([0.0, 0.1, 9.0]))
    assert study.largest_difference(short, long) == (pytest.approx(-0.1, abs=1e-12), 1.0 * NS)


@pytest.mark.parametrize("first, message", [
    ((None, np.array([0.0, 1.0])), "first curve"),
    ((np.array([0.0]), np.array([0.0])), "first curve"),
    ((np.array([0.0, 1.0]), np.array([0.0, math.nan])), "NaN"),
    ((np.array([1.0, 0.0]), np.array([0.0, 1.0])), "do not increase"),
    ((np.array([5.0, 6.0]), np.array([0.0, 1.0])), "no time span"),
])
def test_largest_difference_refuses_a_bad_curve(first, message):
    with pytest.raises(study.StudyError, match=message):
        study.largest_difference(first, (np.array([0.0, 1.0]), np.array([0.0, 1.0])))


def test_largest_over_pairs_keeps_the_sign_and_the_time():
    pairs = {"a": {"ku": 0.1, "ku_at": 1 * NS, "kd": -0.3, "kd_at": 2 * NS},
             "b": {"ku": -0.2, "ku_at": 3 * NS, "kd": 0.3, "kd_at": 4 * NS}}
    found = study.largest_over_pairs(pairs)
    assert found["ku"] == ("b", -0.2, 3 * NS)
    assert found["kd"] == ("a", -0.3, 2 * NS)


def linear_column():
    x = np.linspace(-10.0, 10.0, 5)
    return playback.Column(pulldown=(x, x / R_DOWN), pullup=(x, -x / R_UP), gnd_clamp=None, power_clamp=None,
                           c_comp=0.0, vcc=VCC, rising=[], falling=[])


def fixture_run(fixture, t, ku, kd):
    """Pad voltage of the linear column into a fixture, which follows Ku and Kd at once without C_comp."""
    ohms, share = fixture
    v_fixture = share * VCC
    v = (v_fixture / ohms + ku * VCC / R_UP) / (1 / ohms + ku / R_UP + kd / R_DOWN)
    return ohms, v_fixture, 0.0, t, v


def test_pairs_of_a_linear_stage_agree():
    t = np.linspace(0.0, 2.0, 41) * NS
    ku = np.clip(t / NS, 0.0, 1.0)
    kd = 1 - ku
    fixtures = {fixture for pair in (study.STANDARD, *study.PAIRS.values()) for fixture in pair}
    waves = {fixture: fixture_run(fixture, t, ku, kd) for fixture in fixtures}
    found = study.pair_differences(linear_column(), waves, study.PAIRS, "rising")
    assert set(found) == set(study.PAIRS)
    for entry in found.values():
        assert entry["ku"] == pytest.approx(0.0, abs=1e-9)
        assert entry["kd"] == pytest.approx(0.0, abs=1e-9)


def test_a_pair_of_another_stage_differs_where_it_switches():
    t = np.linspace(0.0, 2.0, 41) * NS
    ku = np.clip(t / NS, 0.0, 1.0)
    late = np.clip(t / NS - 0.25, 0.0, 1.0)
    waves = {fixture: fixture_run(fixture, t, ku, 1 - ku) for fixture in study.STANDARD}
    other = ((150.0, 0.0), (150.0, 1.0))
    waves |= {fixture: fixture_run(fixture, t, late, 1 - late) for fixture in other}
    found = study.pair_differences(linear_column(), waves, {"late": other}, "rising")["late"]
    assert found["ku"] == pytest.approx(-0.25, abs=1e-9)
    assert found["kd"] == pytest.approx(0.25, abs=1e-9)
    assert 0.2 * NS < found["ku_at"] < 1.05 * NS


def test_a_missing_fixture_run_fails_with_its_name():
    t = np.linspace(0.0, 1.0, 11) * NS
    waves = {study.STANDARD[0]: fixture_run(study.STANDARD[0], t, t / NS, 1 - t / NS)}
    with pytest.raises(study.StudyError, match="50 ohm to iovdd"):
        study.pair_differences(linear_column(), waves, study.PAIRS, "falling")


def test_thin_keeps_at_most_the_asked_points():
    t = np.linspace(0.0, 1.0, 5001) * NS
    v = np.tanh((t - 0.5 * NS) / (0.05 * NS))
    t_table, v_table, error = study.thin(t, v, 1000, 1e-6)
    assert len(t_table) <= 1000
    assert (t_table[0], t_table[-1]) == (t[0], t[-1])
    assert error < 0.01
    coarse = study.thin(t, v, 1000, 1e-3)
    assert len(coarse[0]) < len(t_table)
    assert coarse[2] <= 0.1


def test_move_needs_a_reference():
    assert study.move_pct(1.01e-10, 1e-10) == pytest.approx(1.0, rel=1e-9, abs=0)
    with pytest.raises(study.StudyError):
        study.move_pct(1e-10, 0.0)
    with pytest.raises(study.StudyError):
        study.move_pct(math.nan, 1e-10)


@pytest.mark.parametrize("text", ["sg13g2_IOPadOut16mA:typ", "sg13g2_IOPadOut16mA::load_150r", "a:b:c:d"])
def test_a_malformed_point_is_refused(text):
    with pytest.raises(study.StudyError, match="PAD:CORNER:NETWORK"):
        study.study_point(text)


def test_failures_are_found_at_any_depth():
    result = {"pad": "p", "converged": {"4": {"failed": "Timestep too small"}, "8": {"moves": {}}},
              "vt_tables": {"variants": {"written": {}, "coarse": {"failed": "no crossing"}}}}
    assert study.failures(result) == [("converged / 4", "Timestep too small"), ("vt_tables / variants / coarse", "no crossing")]
    assert study.failures({"failed": "worker stopped"}) == [("", "worker stopped")]


def test_worst_point_is_judged_against_the_bounds():
    def result(rise, fall):
        return {"written": {"errors": {"rise_pct": rise, "fall_pct": fall, "duty_pct": 0.0}}}

    limit = {"rise": 5.0, "fall": 5.0, "duty": 1.0}
    results = [result(1.0, 7.7), result(-9.7, 2.0), {"failed": "set-up"}]
    assert study.worst_point(results, limit) is results[1]
    assert study.worst_point([{"failed": "set-up"}], limit) is None


def test_study_errors_are_iscorr_errors():
    assert issubclass(study.StudyError, IscorrError)
