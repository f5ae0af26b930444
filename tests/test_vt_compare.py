import copy
import importlib.util
import json

import numpy as np
import pytest

from iscorr import kit, testbench
from iscorr.ibis.writer import write
from test_ibis import pad_file

SPEC = importlib.util.spec_from_file_location("vt_compare", kit.ROOT / "bench" / "vt_compare.py")
compare = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(compare)

PAD = "sg13g2_IOPadOut4mA"


# difference of two V-t columns

def test_difference_is_read_on_the_union_of_both_grids():
    first = (np.array([0.0, 1.0, 2.0]), np.array([0.0, 0.0, 2.0]))
    second = (np.array([0.0, 0.5, 1.5, 2.0]), np.array([0.0, 0.3, 1.0, 2.0]))
    # the peak 0.65 lies at 1.0, where the first column has a point and the second reads 0.65
    assert compare.vt_difference(first, second) == pytest.approx(0.65 / 2.0, rel=1e-12, abs=0)
    assert compare.vt_difference(second, first) == pytest.approx(0.65 / 2.0, rel=1e-12, abs=0)


@pytest.mark.parametrize("first, second, message", [
    ((np.array([0.0]), np.array([1.0])), (np.array([0.0, 1.0]), np.array([0.0, 1.0])), "empty, NA"),
    ((np.array([0.0, 1.0]), np.array([0.0, np.nan])), (np.array([0.0, 1.0]), np.array([0.0, 1.0])), "empty, NA"),
    ((np.array([0.0, 1.0]), np.array([0.0, 1.0])), (np.array([0.0, 1.0, 2.0]), np.array([0.0, 1.0])), "length"),
    ((np.array([0.0, 1.0]), np.array([1.0, 1.0])), (np.array([0.0, 1.0]), np.array([0.0, 1.0])), "no swing"),
], ids=["one point", "na", "mismatched", "flat"])
def test_garbled_column_fails(first, second, message):
    with pytest.raises(compare.CompareError, match=message):
        compare.vt_difference(first, second)


# two written files

def written_pair(tmp_path, change):
    model = pad_file()
    before, after = tmp_path / "before", tmp_path / "after"
    before.mkdir()
    after.mkdir()
    write(model, before / model.file_name)
    changed = copy.deepcopy(model)
    change(changed.models[PAD])
    write(changed, after / model.file_name)
    return before / model.file_name, after / model.file_name


def shifted(share):
    def change(model):
        table = model.rising[0].table
        table.typ[5] += share * testbench.VT_TOLERANCE * abs(table.typ[-1] - table.typ[0])
    return change


# The writer keeps six digits, which moves a shift of 3.3 mV by up to 0.3 %, so the shares lie 1 % either side.
@pytest.mark.parametrize("share, code", [(1 - 1e-2, 0), (1 + 1e-2, 1)], ids=["just inside", "just past"])
def test_moved_row_of_a_written_table(tmp_path, capsys, share, code):
    before, after = written_pair(tmp_path, shifted(share))
    rows, ramps, changed = compare.compare_files(before, after)
    moved = {(row["edge"], row["v_fixture"], row["column"]): row["moved"] for row in rows}
    assert moved[("rising", 0.0, "typ")] == pytest.approx(share * testbench.VT_TOLERANCE, rel=5e-3, abs=0)
    assert max(value for key, value in moved.items() if key != ("rising", 0.0, "typ")) == 0.0
    assert changed == []

    for folder in (before.parent, after.parent):
        runs = folder / "runs" / PAD / "slow"
        runs.mkdir(parents=True)
        analyses(runs, [record("vt.sp", 2.0)])
    assert compare.main([str(before.parent), str(after.parent)]) == code
    assert ("not within 0.1 %" in capsys.readouterr().out) == bool(code)


def test_changed_iv_table_and_ramp_are_named(tmp_path):
    def change(model):
        model.pulldown.typ[3] *= 1.01
        model.ramp.rising["typ"] = (1.98, 0.36e-9)

    rows, ramps, changed = compare.compare_files(*written_pair(tmp_path, change))
    assert changed == ["pulldown", "ramp"]
    rising = next(ramp for ramp in ramps if ramp["edge"] == "rising" and ramp["column"] == "typ")
    assert rising["before"][1] == pytest.approx(0.35e-9, rel=1e-6, abs=0)
    assert rising["after"][1] == pytest.approx(0.36e-9, rel=1e-6, abs=0)


def test_missing_waveform_fails(tmp_path):
    def change(model):
        model.falling.pop()

    with pytest.raises(compare.CompareError, match="falling waveforms of the two files do not pair up"):
        compare.compare_files(*written_pair(tmp_path, change))


def test_missing_file_fails(tmp_path):
    before, after = written_pair(tmp_path, lambda model: None)
    after.unlink()
    with pytest.raises(compare.IscorrError, match="no such IBIS file"):
        compare.compare_files(before, after)


# ngspice seconds by part

def analyses(tmp_path, records):
    path = tmp_path / "analyses.json"
    path.write_text(json.dumps(records))
    return path


def record(deck, seconds):
    return {"what": f"{PAD} at slow, deck {deck} detail", "line": "tran 1e-11 2e-08", "points": 10, "seconds": seconds}


def test_seconds_are_summed_by_part(tmp_path):
    path = analyses(tmp_path, [record("vt.sp", 2.0), record("iv.sp", 0.5), record("vt.sp", 3.0), record("iv_points.sp", 0.25),
                               record("ccomp_ac.sp", 0.125)])
    assert compare.part_seconds(path) == {"V-t": (5.0, 2), "I-V": (0.75, 2), "C_comp AC": (0.125, 1)}


@pytest.mark.parametrize("records, message", [
    ([record("vt.sp", 1.0) | {"cached": True}], "came from the cache"),
    ([{"what": f"{PAD} at slow, deck vt.sp", "line": "tran", "points": 3}], "has no ngspice seconds"),
    ([record("other.sp", 1.0)], "names no deck of the extraction"),
    ([], "holds no list of analyses"),
], ids=["cached", "no seconds", "unknown deck", "empty"])
def test_unusable_analyses_fail(tmp_path, records, message):
    with pytest.raises(compare.IscorrError, match=message):
        compare.part_seconds(analyses(tmp_path, records))


def test_missing_analyses_file_fails(tmp_path):
    with pytest.raises(compare.IscorrError, match="no analyses file"):
        compare.part_seconds(tmp_path / "analyses.json")


def test_folder_without_files_fails(tmp_path):
    (tmp_path / "after").mkdir()
    with pytest.raises(compare.CompareError, match="holds no IBIS file"):
        compare.main([str(tmp_path), str(tmp_path / "after")])
