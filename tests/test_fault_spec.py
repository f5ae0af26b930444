import importlib.util
import math

import pytest

from iscorr import kit

SPEC = importlib.util.spec_from_file_location("fault_spec", kit.ROOT / "bench" / "fault_spec.py")
fault_spec = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(fault_spec)


@pytest.mark.parametrize("value, bound, status", [(0.2, (None, 0.2), "pass"), (0.2001, (None, 0.2), "fail"),
                                                  (3, (3, None), "pass"), (2.999, (3, None), "fail"),
                                                  (math.nan, (None, 5), "fail")])
def test_judged_at_and_just_past_each_limit(value, bound, status):
    assert fault_spec.judged(value, bound) == status


def test_row_without_a_value_fails_at_its_corner():
    measured = [{"row": "Out4mA_fall", "where": corner, "value": "0.75", "unit": "%"} for corner in ("typ", "fast")]
    found = fault_spec.items(measured, {"Out4mA_fall": (None, 5)}, ["typ", "slow", "fast"])
    assert [(corner, value, status) for _, corner, value, _, status in found] == [
        ("typ", 0.75, "pass"), ("slow", None, "fail"), ("fast", 0.75, "pass")]


def test_limits_name_every_row_and_corner():
    bounds, corners = fault_spec.limits()
    assert corners == ["typ", "slow", "fast"]
    assert bounds["Out4mA_points"] == (3, None) and bounds["Out4mA_iv_midpoint"] == (None, 0.2)


def test_unknown_fault_is_refused():
    with pytest.raises(SystemExit, match="has no \\[\\[fault\\]\\] named nokit_fault"):
        fault_spec.fault_entry("nokit_fault")
