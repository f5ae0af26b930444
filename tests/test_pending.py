import json
import subprocess
import threading
from pathlib import Path

import pytest

from iscorr import IscorrError, pending, results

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


def quiet_figures(monkeypatch, tmp_path):
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(pending, "gather", lambda wanted, left_out, root, jobs: {pair: {"study_misses": [], "study": []} for pair in wanted})


def test_the_command_fails_on_an_accuracy_row(monkeypatch, tmp_path, capsys):
    quiet_figures(monkeypatch, tmp_path)
    path = tmp_path / "pending"
    path.write_text("iscorr:spec:Out4mA_iv_midpoint   0.3 % against the 0.2 % bound\n")
    assert pending.main([str(path)]) == 1
    assert "accuracy rows" in capsys.readouterr().err


def test_the_command_passes_a_list_that_agrees_with_the_figures(monkeypatch, tmp_path):
    quiet_figures(monkeypatch, tmp_path)
    path = tmp_path / "pending"
    path.write_text(LIST.replace("iscorr-plan:corners:sg13g2_IOPadOut16mA/fast  fall error 9.7 % on terminated_line\n", ""))
    assert pending.main([str(path)]) == 0


def test_the_command_fails_when_a_check_cannot_run(monkeypatch, tmp_path, capsys):
    monkeypatch.chdir(tmp_path)

    def gather(wanted, left_out, root, jobs):
        raise IscorrError("no IBIS file build/ibis/sg13g2_iopadout4ma.ibs, so no current figures of sg13g2_IOPadOut4mA at typ")

    monkeypatch.setattr(pending, "gather", gather)
    path = tmp_path / "pending"
    path.write_text("iscorr-plan:pads:sg13g2_IOPadIn       pad not built yet\n")
    assert pending.main([str(path)]) == 1
    assert "no current figures" in capsys.readouterr().err


def test_the_command_fails_on_a_missing_list(tmp_path):
    assert pending.main([str(tmp_path / "absent")]) == 2


MODES = [[], ["--rows"], ["--gather"]]


@pytest.mark.parametrize("mode", MODES)
def test_the_command_fails_on_a_row_without_its_reason(monkeypatch, tmp_path, capsys, mode):
    quiet_figures(monkeypatch, tmp_path)
    path = tmp_path / "pending"
    path.write_text("# list\niscorr-plan:pads:x   too short\n")
    assert pending.main([*mode, str(path)]) == 2
    assert capsys.readouterr().err.splitlines() == [
        "pending: pending line 2: 'iscorr-plan:pads:x   too short' needs a key and a reason of three words or more"]


@pytest.mark.parametrize("mode", MODES)
def test_the_command_fails_on_a_list_that_is_not_utf8(monkeypatch, tmp_path, capsys, mode):
    quiet_figures(monkeypatch, tmp_path)
    path = tmp_path / "pending"
    path.write_bytes(b"# list\niscorr-plan:pads:x   pad not built yet\niscorr-plan:pads:y   caf\xe9 pad not built yet\n")
    assert pending.main([*mode, str(path)]) == 2
    assert capsys.readouterr().err.splitlines() == [f"pending: the pending list {path} is not UTF-8 text: byte 0xe9 on line 3"]


PAD = "sg13g2_IOPadOut16mA"


def files(tmp_path, text="[IBIS Ver] 7.0\n"):
    working = tmp_path / "build" / "netlist" / "sg13g2_io.spi"
    working.parent.mkdir(parents=True, exist_ok=True)
    working.write_text("* stand-in for the working netlist\n")
    for folder in (tmp_path / "build" / "ibis", tmp_path / "build" / "ibis" / "full"):
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "sg13g2_iopadout16ma.ibs").write_text(text + folder.name)
    return tmp_path / "build" / "ibis" / "sg13g2_iopadout16ma.ibs", tmp_path / "build" / "ibis" / "full" / "sg13g2_iopadout16ma.ibs"


def stored_check(tmp_path, corner, source, misses=(), study=(), parts=("tables", "playback", "study"), tables="pass"):
    folder = tmp_path / "build" / "results" / PAD / corner
    folder.mkdir(parents=True, exist_ok=True)
    records = {"tables": {"figures": {"ccomp_error_score": 4.5, "iv_midpoint_error_pct": 0.092},
                          "verdict": {"state": tables, "reasons": []}},
               "playback": {"verdict": {"state": "miss", "reasons": []},
                            "worst": {"fall_error_pct": ["tline_probe", 9.7247, 15], "rise_error_pct": ["short_trace", -2.884, 15]}},
               "study": {"study_misses": [list(miss) for miss in misses],
                         "study": [{"network": network, "errors": {"fall_pct": value}} for network, value in study]}}
    data = {}
    for part in parts:
        records[part]["file_sha256"] = results.file_digest(source)
        records[part]["method_sha256"] = results.method_digest(tmp_path, corner)
        (folder / f"{part}.json").write_text(json.dumps(records[part]))
        data |= records[part]
    return data


def refuse_runs(monkeypatch):
    def run(*arguments, **options):
        raise AssertionError("no check should run")

    monkeypatch.setattr(pending.subprocess, "run", run)


def test_stored_check_of_the_same_file_is_read(monkeypatch, tmp_path):
    written, full = files(tmp_path)
    stored_check(tmp_path, "typ", written, misses=[("load_150r", "fall", 5.71)], parts=("study",))
    refuse_runs(monkeypatch)
    data = pending.results(PAD, "typ", set(), tmp_path)
    assert data["study_misses"] == [["load_150r", "fall", 5.71]]


def test_left_out_corner_reads_the_full_file(monkeypatch, tmp_path):
    written, full = files(tmp_path)
    stored_check(tmp_path, "fast", written)
    with pytest.raises(IscorrError, match="stored no result of .*full"):
        monkeypatch.setattr(pending.subprocess, "run", lambda *arguments, **options: subprocess.CompletedProcess([], 1, "", ""))
        pending.results(PAD, "fast", {(PAD, "fast")}, tmp_path)
    stored_check(tmp_path, "fast", full)
    refuse_runs(monkeypatch)
    data = pending.results(PAD, "fast", {(PAD, "fast")}, tmp_path)
    assert data["file_sha256"] == results.file_digest(full)
    assert pending.corner_error(data) == ("miss (tables pass, playback miss); fall_error_pct 9.7247 on tline_probe (15 well-posed points); "
                                          "rise_error_pct -2.8840 on short_trace (15 well-posed points)")


def test_left_out_corner_without_its_stored_playback_runs_every_part(monkeypatch, tmp_path):
    written, full = files(tmp_path)
    stored_check(tmp_path, "fast", full, parts=("study",))
    calls = []

    def run(command, **options):
        calls.append(command)
        stored_check(tmp_path, "fast", full)
        return subprocess.CompletedProcess(command, 1, "", "")

    monkeypatch.setattr(pending.subprocess, "run", run)
    pending.results(PAD, "fast", {(PAD, "fast")}, tmp_path)
    assert calls[0][-7:] == ["build/ibis/full/sg13g2_iopadout16ma.ibs", "--corner", "fast", "--part", "tables,playback,study", "-j", "1"]


def test_result_of_another_file_runs_the_check_again(monkeypatch, tmp_path):
    written, full = files(tmp_path)
    stored_check(tmp_path, "typ", full)
    calls = []

    def run(command, **options):
        calls.append(command)
        stored_check(tmp_path, "typ", written, parts=("study",))
        return subprocess.CompletedProcess(command, 1, "", "")

    monkeypatch.setattr(pending.subprocess, "run", run)
    assert pending.results(PAD, "typ", set(), tmp_path)["file_sha256"] == results.file_digest(written)
    assert calls and calls[0][-7:] == ["build/ibis/sg13g2_iopadout16ma.ibs", "--corner", "typ", "--part", "study", "-j", "1"]


def test_missing_checks_of_one_file_run_together(monkeypatch, tmp_path):
    written, full = files(tmp_path)
    stored_check(tmp_path, "typ", full)
    calls = []

    def run(command, **options):
        calls.append(command)
        for corner in ("slow", "fast"):
            stored_check(tmp_path, corner, full)
        return subprocess.CompletedProcess(command, 1, "", "")

    monkeypatch.setattr(pending.subprocess, "run", run)
    left_out = {(PAD, corner) for corner in ("typ", "slow", "fast")}
    found = pending.gather([(PAD, "typ"), (PAD, "slow"), (PAD, "fast")], left_out, tmp_path, 3)
    assert sorted(corner for _, corner in found) == ["fast", "slow", "typ"]
    assert len(calls) == 1
    assert calls[0][-7:] == ["build/ibis/full/sg13g2_iopadout16ma.ibs", "--corner", "slow,fast", "--part", "tables,playback,study", "-j", "3"]


def test_checks_of_two_files_run_at_once(monkeypatch, tmp_path):
    written, full = files(tmp_path)
    both = threading.Barrier(2, timeout=2)

    def run(command, **options):
        both.wait()
        corner = command[command.index("--corner") + 1]
        stored_check(tmp_path, corner, full if "full" in command[4] else written,
                     parts=("tables", "playback", "study") if "full" in command[4] else ("study",))
        return subprocess.CompletedProcess(command, 1, "", "")

    monkeypatch.setattr(pending.subprocess, "run", run)
    found = pending.gather([(PAD, "typ"), (PAD, "slow")], {(PAD, "typ")}, tmp_path, 2)
    assert sorted(corner for _, corner in found) == ["slow", "typ"]


def test_gathering_stores_the_checks_and_leaves_the_audit_to_a_later_run(monkeypatch, tmp_path, capsys):
    written, _ = files(tmp_path)
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(pending.kit, "BUILT", [PAD])
    calls = []

    def run(command, **options):
        calls.append(command)
        for corner in ("typ", "slow", "fast"):
            stored_check(tmp_path, corner, written, misses=[("load_150r", "fall", 5.71)] if corner == "typ" else (), parts=("study",))
        return subprocess.CompletedProcess(command, 1, "", "")

    monkeypatch.setattr(pending.subprocess, "run", run)
    path = tmp_path / "pending"
    path.write_text("iscorr-plan:pads:sg13g2_IOPadIn       pad not built yet\n")
    assert pending.main(["--gather", str(path)]) == 0
    assert len(calls) == 1
    assert "stored for the audit" in capsys.readouterr().out

    # the study miss has no row, which only the audit finds, and it runs nothing again
    refuse_runs(monkeypatch)
    assert pending.main([str(path)]) == 1
    assert "has no row iscorr-plan:terminations:sg13g2_IOPadOut16mA/typ/load_150r/fall" in capsys.readouterr().err


def test_gathering_fails_when_a_check_fails(monkeypatch, tmp_path, capsys):
    files(tmp_path)
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(pending.kit, "BUILT", [PAD])
    failed = subprocess.CompletedProcess([], 2, "", "iscorr: the working netlist is missing\n")
    monkeypatch.setattr(pending.subprocess, "run", lambda *arguments, **options: failed)
    path = tmp_path / "pending"
    path.write_text("iscorr-plan:pads:sg13g2_IOPadIn       pad not built yet\n")
    assert pending.main(["--gather", str(path)]) == 1
    assert "the working netlist is missing" in capsys.readouterr().err


def test_failed_check_fails(monkeypatch, tmp_path):
    files(tmp_path)
    failed = subprocess.CompletedProcess([], 2, "", "iscorr: the working netlist is missing\n")
    monkeypatch.setattr(pending.subprocess, "run", lambda *arguments, **options: failed)
    with pytest.raises(IscorrError, match="failed: iscorr: the working netlist is missing"):
        pending.results(PAD, "typ", set(), tmp_path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(IscorrError, match="no IBIS file"):
        pending.results(PAD, "typ", set(), tmp_path)


def test_garbled_stored_check_runs_the_check_again(monkeypatch, tmp_path):
    written, _ = files(tmp_path)
    folder = tmp_path / "build" / "results" / PAD / "typ"
    folder.mkdir(parents=True)
    (folder / "study.json").write_text("{ not json")
    monkeypatch.setattr(pending.subprocess, "run", lambda *arguments, **options: subprocess.CompletedProcess([], 0, "", ""))
    with pytest.raises(IscorrError, match="stored no result"):
        pending.results(PAD, "typ", set(), tmp_path)


# termination rows

ROW = f"iscorr-plan:terminations:{PAD}/typ/load_100r_5p/fall"
UNSTUDIED = "; cause not studied at this point"


def test_study_miss_with_its_row_passes():
    figures = {(PAD, "typ"): {"study_misses": [["load_100r_5p", "fall", 7.68]]}}
    assert pending.audit([(ROW, f"fall error +7.68 % against the 5 % bound{UNSTUDIED}")], figures) == []


def test_study_miss_without_its_row_fails():
    figures = {(PAD, "typ"): {"study_misses": [["load_100r_5p", "fall", 7.68]]}}
    problems = pending.audit([], figures)
    assert problems == [f"the study miss of {PAD} at typ on load_100r_5p, fall +7.68 %, has no row {ROW}"]


def test_row_of_a_point_that_passes_now_fails():
    figures = {(PAD, "typ"): {"study_misses": []}}
    assert pending.audit([(ROW, f"fall error +7.68 % against the 5 % bound{UNSTUDIED}")], figures) == [
        f"{ROW} is no study miss in the current check; remove the row"]


@pytest.mark.parametrize("stated, current, stale", [("+7.68", 7.72, False), ("+7.68", 7.74, True), ("+7.68", 7.62, True), ("-7.68", 7.68, True)])
def test_row_that_states_another_error_fails(stated, current, stale):
    figures = {(PAD, "typ"): {"study_misses": [["load_100r_5p", "fall", current]]}}
    problems = pending.audit([(ROW, f"fall error {stated} % against the 5 % bound{UNSTUDIED}")], figures)
    assert bool(problems) == stale


def test_row_of_an_unknown_pad_fails():
    row = "iscorr-plan:terminations:sg13g2_IOPadIn/typ/load_150r/fall"
    assert pending.audit([(row, f"fall error +6.00 % against the bound{UNSTUDIED}")], {}) == [f"{row} names no built pad and corner"]


def test_study_error_of_a_listed_point():
    data = {"study": [{"network": "load_150r", "errors": {"fall_pct": 6.05}}]}
    assert pending.study_error(data, "load_150r", "fall") == 6.05
    assert pending.study_error(data, "load_33r", "fall") is None


def test_rows_for_the_study_misses():
    figures = {(PAD, "typ"): {"study_misses": [["load_100r_5p", "fall", 7.674], ["pullup_iovdd", "high", -21.5]]},
               ("sg13g2_IOPadOut4mA", "slow"): {"study_misses": [["thevenin_midrail", "rise", 6.62]]}}
    found = pending.study_rows(figures, {"fall_error_pct": (None, 5), "rise_error_pct": (None, 5), "high_error_mv": (None, 20)})
    assert [row.split()[0] for row in found] == ["iscorr-plan:terminations:sg13g2_IOPadOut16mA/typ/load_100r_5p/fall",
                                                 "iscorr-plan:terminations:sg13g2_IOPadOut16mA/typ/pullup_iovdd/high",
                                                 "iscorr-plan:terminations:sg13g2_IOPadOut4mA/slow/thevenin_midrail/rise"]
    assert found[0].endswith("   fall error +7.67 % against the 5 % bound; cause not studied at this point")
    assert "high error -21.50 mV against the 20 mV bound" in found[1]
    rows = [tuple(row.split(None, 1)) for row in found]
    assert pending.audit(rows, figures) == []


def test_audit_names_only_the_one_stale_row_of_many():
    pads = (PAD, "sg13g2_IOPadOut4mA")
    figures = {(pad, corner): {"study_misses": [["thevenin_midrail", "fall", 10.0 + index]]}
               for index, (pad, corner) in enumerate((pad, corner) for pad in pads for corner in ("typ", "slow", "fast"))}
    figures[("sg13g2_IOPadOut4mA", "slow")]["study_misses"][0][2] = 14.2
    table = [(f"iscorr-plan:terminations:{pad}/{corner}/thevenin_midrail/fall", f"fall error +{10.0 + index:.2f} % against the 5 % bound{UNSTUDIED}")
             for index, (pad, corner) in enumerate((pad, corner) for pad in pads for corner in ("typ", "slow", "fast"))]
    assert pending.audit(table, figures) == ["iscorr-plan:terminations:sg13g2_IOPadOut4mA/slow/thevenin_midrail/fall states "
                                             "+14.00 %, the current error is +14.20"]


def test_termination_row_of_an_unmeasured_miss_fails():
    figures = {(PAD, "typ"): {"study_misses": [["load_100r_5p", "fall", float("nan")]]}}
    assert pending.audit([(ROW, f"fall error +7.68 % against the 5 % bound{UNSTUDIED}")], figures) == [
        f"{ROW} states +7.68 %, the current error has no value"]


@pytest.mark.parametrize("reason, problem", [
    (f"rise error +7.68 % against the 5 % bound{UNSTUDIED}", "states a rise error, while its key names fall"),
    (f"fall error +7.68 mV against the 5 % bound{UNSTUDIED}", "states its fall error in mV, not in %"),
    (f"fall error +7.6x % against the 5 % bound{UNSTUDIED}", "states no error"),
    (f"against the 5 % bound, fall error +7.68 %{UNSTUDIED}", "states no error")])
def test_termination_row_with_a_garbled_error_fails(reason, problem):
    figures = {(PAD, "typ"): {"study_misses": [["load_100r_5p", "fall", 7.68]]}}
    assert [problem in found for found in pending.audit([(ROW, reason)], figures)] == [True]


# corner rows

CORNER = f"iscorr-plan:corners:{PAD}/typ"
GATE = "r0_z30_td50p_c0p5"
REASON = f"fall error -7.53 % on {GATE} against the 5 % bound (iscorr check build/ibis/full/sg13g2_iopadout16ma.ibs --corner typ)"


def corner_figures(tables="pass", playback="miss", fall=(GATE, -7.53, 15), high=("short_trace", 0.4, 15)):
    reasons = {"pass": [], "miss": ["a bound is missed"], "undecided": ["too few points"]}
    return {(PAD, "typ"): {"verdicts": {"tables": {"state": tables, "reasons": reasons.get(tables, [])},
                                        "playback": {"state": playback, "reasons": reasons.get(playback, [])}},
                           "worst": {"fall_error_pct": list(fall), "high_error_mv": list(high)}, "study_misses": []}}


def test_corner_row_that_agrees_with_its_miss_passes():
    assert pending.audit([(CORNER, REASON + UNSTUDIED)], corner_figures()) == []


def test_corner_row_of_a_passing_corner_fails():
    assert pending.audit([(CORNER, REASON + UNSTUDIED)], corner_figures(playback="pass")) == [
        f"{CORNER} passes in the current check (tables pass, playback pass); remove the row and write the corner"]


@pytest.mark.parametrize("tables, playback", [("miss", "pass"), ("pass", "miss"), ("undecided", "pass"), ("pass", "undecided")])
def test_corner_row_stays_while_either_part_does_not_pass(tables, playback):
    assert pending.audit([(CORNER, REASON + UNSTUDIED)], corner_figures(tables, playback)) == []


def test_stored_tables_miss_is_not_hidden_by_a_passing_playback(monkeypatch, tmp_path):
    written, full = files(tmp_path)
    stored_check(tmp_path, "typ", full, tables="miss")
    folder = tmp_path / "build" / "results" / PAD / "typ"
    playback = json.loads((folder / "playback.json").read_text())
    playback["verdict"]["state"] = "pass"
    (folder / "playback.json").write_text(json.dumps(playback))
    refuse_runs(monkeypatch)
    data = pending.results(PAD, "typ", {(PAD, "typ")}, tmp_path)
    assert pending.corner_state(data) == ("miss", {"tables": "miss", "playback": "pass"})
    reason = f"fall error +9.72 % on tline_probe against the 5 % bound{UNSTUDIED}"
    assert pending.audit([(CORNER, reason)], {(PAD, "typ"): data}) == []


def test_corner_row_without_a_stored_verdict_fails():
    figures = corner_figures()
    del figures[(PAD, "typ")]["verdicts"]["tables"]
    assert pending.audit([(CORNER, REASON + UNSTUDIED)], figures) == [f"{CORNER}: the stored tables of the check hold no verdict"]


@pytest.mark.parametrize("current, stale", [(-7.579, False), (-7.581, True), (-7.481, False), (-7.479, True), (7.53, True)])
def test_corner_row_that_states_another_error_fails(current, stale):
    problems = pending.audit([(CORNER, REASON + UNSTUDIED)], corner_figures(fall=(GATE, current, 15)))
    assert problems == ([f"{CORNER} states fall -7.53 %, the current worst is {current:+.2f} %"] if stale else [])


def test_corner_row_whose_worst_moved_to_another_network_fails():
    problems = pending.audit([(CORNER, REASON + UNSTUDIED)], corner_figures(fall=("r30_z90_td50p_c3p2", -7.53, 15)))
    assert problems == [f"{CORNER} names {GATE}, the current worst fall error -7.53 % stands on r30_z90_td50p_c3p2"]


@pytest.mark.parametrize("fall, shown", [((GATE, float("nan"), 15), f"on {GATE}"), (("", float("nan"), 0), "(0 well-posed points)")])
def test_corner_row_without_a_current_value_fails(fall, shown):
    assert pending.audit([(CORNER, REASON + UNSTUDIED)], corner_figures(fall=fall)) == [
        f"{CORNER} states fall -7.53 %, the current worst fall error has no value {shown}"]


def test_corner_row_of_an_unknown_corner_fails():
    row = "iscorr-plan:corners:sg13g2_IOPadIn/typ"
    assert pending.audit([(row, REASON + UNSTUDIED)], corner_figures()) == [f"{row} names no built pad and corner"]


@pytest.mark.parametrize("reason", [
    f"fall error -7.5x % on {GATE} against the 5 % bound",
    f"fall error -7 % on {GATE} against the 5 % bound",
    f"fall error -7.53 mV on {GATE} against the 5 % bound",
    f"fall error nan % on {GATE} against the 5 % bound",
    f"fall error \u22127.53 % on {GATE} against the 5 % bound",
    f"fall -7.53 % on {GATE} against the 5 % bound",
    f"the fall error -7.53 % on {GATE} against the 5 % bound",
    f"fall error -7.53% on {GATE} against the 5 % bound",
    "fall error -7.53 % against the 5 % bound",
    "fall error -7.53 % on"])
def test_corner_row_with_a_garbled_error_fails(reason):
    problems = pending.audit([(CORNER, reason + UNSTUDIED)], corner_figures())
    assert len(problems) == 1 and problems[0].startswith(f"{CORNER} ") and ("states" in problems[0] or "names no network" in problems[0])


# cause forms

@pytest.mark.parametrize("key, reason", [(CORNER, REASON), (ROW, "fall error +7.68 % against the 5 % bound")])
@pytest.mark.parametrize("cause, problem", [
    ("", "states its cause in neither form"),
    ("; cause: the partly-on NMOS saturates", "states its cause in neither form"),
    (" cause not studied at this point", "states its cause in neither form"),
    ("; cause measured at this point: the partly-on NMOS saturates", "without the commit"),
    ("; cause measured at this point over 1000000 time points", "without the commit"),
    ("; cause measured at this point by python3 bench/termination_study.py at commit 13da302; cause not studied at this point",
     "both a measured cause and none studied")])
def test_row_without_a_cause_form_fails(key, reason, cause, problem):
    figures = corner_figures()
    if key == ROW:
        figures[(PAD, "typ")]["study_misses"] = [["load_100r_5p", "fall", 7.68]]
    problems = pending.audit([(key, reason + cause)], figures)
    assert len(problems) == 1 and problems[0].startswith(key) and problem in problems[0]


@pytest.mark.parametrize("key, reason", [(CORNER, REASON), (ROW, "fall error +7.68 % against the 5 % bound")])
@pytest.mark.parametrize("cause", [
    "; cause not studied at this point",
    "; cause not studied at this point; it resembles sg13g2_IOPadOut16mA at slow on thevenin_midrail",
    "; cause measured at this point by python3 bench/termination_study.py at commit 13da302, Kd off by 0.197 mid-edge"])
def test_row_with_a_cause_form_passes(key, reason, cause):
    figures = corner_figures()
    if key == ROW:
        figures[(PAD, "typ")]["study_misses"] = [["load_100r_5p", "fall", 7.68]]
    assert pending.audit([(key, reason + cause)], figures) == []


# rows of other keys

@pytest.mark.parametrize("reason", ["finding not built yet; fall error +9.11 % on load_150r",
                                    "finding not built yet; its error reached 9 % on load_150r",
                                    "measured 0.31 % against the bound",
                                    "levels off by +3 mV at slow"])
def test_row_of_another_key_that_states_an_error_fails(reason):
    key = "iscorr-plan:findings:ccomp_range"
    assert pending.audit([(key, reason)], {}) == [
        f"{key} states an error in % or mV, which the audit checks on corner and termination rows only"]


@pytest.mark.parametrize("reason", ["finding not built yet; C_comp off the driver-off value by more than 5 % and 10 fF",
                                    "took 91 s at commit 1b4868d against the 60 s budget",
                                    "pad not built yet; needs a spec row that bounds the Vinl and Vinh errors"])
def test_row_of_another_key_without_an_error_passes(reason):
    assert pending.audit([("iscorr-plan:findings:ccomp_range", reason)], {}) == []


# rows that the figures call for

BOUNDS = {"fall_error_pct": (None, 5), "rise_error_pct": (None, 5), "high_error_mv": (None, 20)}


@pytest.mark.parametrize("high, chosen", [(("short_trace", 31.0, 15), "high error +31.00 mV on short_trace against the 20 mV bound"),
                                          (("short_trace", 29.0, 15), f"fall error -7.53 % on {GATE} against the 5 % bound")])
def test_corner_row_states_the_metric_furthest_past_its_bound(high, chosen):
    figures = corner_figures(high=high)
    found = pending.corner_rows(figures, BOUNDS, {(PAD, "typ")}, Path("."))
    assert found == [f"{CORNER}   {chosen} (iscorr check build/ibis/full/sg13g2_iopadout16ma.ibs --corner typ); "
                     "cause not studied at this point"]
    assert pending.audit([tuple(row.split(None, 1)) for row in found], figures) == []


def test_corner_row_names_a_tables_miss():
    figures = corner_figures(tables="miss", playback="pass", fall=(GATE, -4.10, 15))
    found = pending.corner_rows(figures, BOUNDS, {(PAD, "typ")}, Path("."))
    assert found == [f"{CORNER}   fall error -4.10 % on {GATE} against the 5 % bound (iscorr check "
                     "build/ibis/full/sg13g2_iopadout16ma.ibs --corner typ); the tables miss, a bound is missed; "
                     "cause not studied at this point"]
    assert pending.audit([tuple(row.split(None, 1)) for row in found], figures) == []


def test_no_corner_row_for_a_passing_or_written_corner():
    assert pending.corner_rows(corner_figures(playback="pass"), BOUNDS, {(PAD, "typ")}, Path(".")) == []
    assert pending.corner_rows(corner_figures(), BOUNDS, set(), Path(".")) == []


# printed list

def test_current_error_lines_show_the_figures(monkeypatch, tmp_path, capsys):
    monkeypatch.chdir(tmp_path)
    figures = corner_figures()
    figures[(PAD, "typ")]["study"] = [{"network": "load_100r_5p", "errors": {"fall_pct": 7.6849}}]
    figures[(PAD, "typ")]["study_misses"] = [["load_100r_5p", "fall", 7.6849]]
    monkeypatch.setattr(pending, "gather", lambda wanted, left_out, root, jobs: figures)
    path = tmp_path / "pending"
    path.write_text(f"{CORNER}   {REASON}{UNSTUDIED}\n{ROW}   fall error +7.68 % against the 5 % bound{UNSTUDIED}\n")
    assert pending.main([str(path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[1] == (" " * 45 + f"current error: miss (tables pass, playback miss); fall_error_pct -7.5300 on {GATE} "
                        "(15 well-posed points); high_error_mv 0.4000 on short_trace (15 well-posed points)")
    assert lines[3] == " " * 45 + "current error: +7.68 %"
