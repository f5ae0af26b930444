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
