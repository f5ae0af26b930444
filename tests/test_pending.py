import subprocess

import pytest

from iscorr import IscorrError, pending

LIST = """# comment
iscorr-plan:pads:sg13g2_IOPadIn       pad not built yet
iscorr-plan:corners:sg13g2_IOPadOut16mA/fast  fall error 9.7 % on terminated_line
"""


def test_plan_rows_are_no_accuracy_rows():
    assert pending.accuracy_rows(LIST) == []
    assert [key for key, _ in pending.rows(LIST)][0] == "iscorr-plan:pads:sg13g2_IOPadIn"


@pytest.mark.parametrize("key", ["iscorr:spec:Out16mA_iv_midpoint", "iscorr:spec:Out4mA_ccomp", "iscorr:spec:Out4mA_rise",
                                 "iscorr:spec", "iscorr*:spec:Out4mA_points"])
def test_a_spec_row_is_an_accuracy_row(key):
    assert pending.accuracy_rows(LIST + f"{key}   measured and not met yet\n") == [key]


def test_a_row_without_its_reason_is_refused():
    with pytest.raises(IscorrError, match="line 2"):
        pending.rows("# list\niscorr-plan:pads:x   too short\n")


def test_the_command_fails_on_an_accuracy_row(tmp_path, capsys):
    path = tmp_path / "pending"
    path.write_text("iscorr:spec:Out4mA_iv_midpoint   0.3 % against the 0.2 % bound\n")
    assert pending.main([str(path)]) == 1
    assert "accuracy rows" in capsys.readouterr().err


def test_the_command_fails_on_a_missing_list(tmp_path):
    assert pending.main([str(tmp_path / "absent")]) == 2


REPORT = """Worst case over the well-posed points of each metric
  rise_error_pct      -2.8840 on short_trace  (7 well-posed points)
  fall_error_pct       9.7247 on terminated_line  (7 well-posed points)

Ill-posed metrics
  none

Verdict for sg13g2_IOPadOut16mA at fast: miss
  fall_error_pct is 9.725 on terminated_line, at most 5
"""


def fake_check(monkeypatch, tmp_path, status, out, err=""):
    full = tmp_path / "build" / "ibis" / "full"
    full.mkdir(parents=True)
    (full / "sg13g2_iopadout16ma.ibs").write_text("")
    finished = subprocess.CompletedProcess([], status, out, err)
    monkeypatch.setattr(pending.subprocess, "run", lambda *arguments, **options: finished)


def test_current_error_of_a_missed_corner(monkeypatch, tmp_path):
    fake_check(monkeypatch, tmp_path, 1, REPORT)
    found = pending.current_error("sg13g2_IOPadOut16mA", "fast", tmp_path)
    assert found == "miss; rise_error_pct -2.8840 on short_trace (7 well-posed points); fall_error_pct 9.7247 on terminated_line (7 well-posed points)"


def test_current_error_of_a_failed_check(monkeypatch, tmp_path):
    fake_check(monkeypatch, tmp_path, 2, "", "iscorr: the working netlist is missing\n")
    assert pending.current_error("sg13g2_IOPadOut16mA", "fast", tmp_path) == "check failed: iscorr: the working netlist is missing"


def test_current_error_without_a_verdict(monkeypatch, tmp_path):
    fake_check(monkeypatch, tmp_path, 0, REPORT.split("Verdict")[0])
    assert pending.current_error("sg13g2_IOPadOut16mA", "fast", tmp_path) == "check printed no worst case or no verdict"
