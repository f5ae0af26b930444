import importlib.util
import json
import shutil
import sys

import pytest

from iscorr import kit, netlist

SPEC = importlib.util.spec_from_file_location("check_cost", kit.ROOT / "bench" / "check_cost.py")
cost = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(cost)

CASES = kit.ROOT / "tests" / "cases" / "check_cost"
PAD = "sg13g2_IOPadOut4mA"
CORNER = "slow"
RUNS = CASES / "runs" / PAD / CORNER
JOBS = ["tables", "playback-heavy_load", "study-load_33r"]


def totals_of(folder, parts=cost.PARTS):
    return cost.totals(cost.tally_results(folder, PAD, CORNER, parts))


def figures(tally):
    return tally.runs, tally.stopped, tally.points, tally.share()


# kind of each reason

@pytest.mark.parametrize("deck, why, kind", [
    ("transistor", "settling search", "search"),
    ("transistor", "settling search, half period quadrupled", "search"),
    ("transistor", "first step", "first run"),
    ("transistor", "first fine step", "first run"),
    ("transistor", "half period doubled", "doubling"),
    ("transistor", "edge points", "edge points"),
    ("transistor", "spans widened", "spans widened"),
    ("transistor", "convergence partner", "partner"),
    ("transistor", "convergence", "convergence"),
    ("transistor", "nudge 1 after the transistor deck", "nudge"),
    ("transistor", "nudge 3 after the transistor deck", "nudge"),
    ("transistor", "nudge 2 after the model deck", "nudge"),
    ("model", "converged step", "model"),
    ("model", "nudge 1 after the model deck", "model"),
])
def test_each_reason_has_its_kind(deck, why, kind):
    assert cost.kind({"deck": deck, "why": why}) == kind


@pytest.mark.parametrize("entry, message", [
    ({"deck": "transistor", "why": "converged step"}, "unknown reason"),
    ({"deck": "model", "why": "convergence"}, "unknown reason"),
    ({"deck": "model", "why": "nudge 1 after the transistor deck"}, "unknown reason"),
    ({"deck": "transistor", "why": "nudge after the transistor deck"}, "unknown reason"),
    ({"deck": "transistor", "why": "convergence run"}, "unknown reason"),
    ({"deck": "behavioural", "why": "converged step"}, "unknown deck"),
    ({"deck": "transistor"}, "no reason"),
])
def test_an_unknown_reason_or_deck_fails(entry, message):
    with pytest.raises(cost.CostError, match=message):
        cost.kind(entry)


# totals and shares against a hand count

def test_totals_of_the_new_algorithm_against_a_hand_count():
    found = totals_of(CASES / "results")
    assert {name: figures(tally) for name, tally in found.items()} == {
        "search": (5, 0, 820, pytest.approx(270 / 670, rel=1e-12, abs=0)),
        "first run": (3, 0, 870, pytest.approx(270 / 870, rel=1e-12, abs=0)),
        "doubling": (1, 0, 450, pytest.approx(150 / 450, rel=1e-12, abs=0)),
        "edge points": (2, 1, 600, pytest.approx(110 / 550, rel=1e-12, abs=0)),
        "spans widened": (1, 0, 400, pytest.approx(100 / 400, rel=1e-12, abs=0)),
        "partner": (0, 0, 0, None),
        "convergence": (4, 0, 2210, pytest.approx(1105 / 2210, rel=1e-12, abs=0)),
        "nudge": (2, 0, 1300, pytest.approx(600 / 1300, rel=1e-12, abs=0)),
        "model": (4, 1, 3150, None),
    }
    seconds = {"search": 4.1, "first run": 4.35, "doubling": 2.25, "edge points": 3.0, "spans widened": 2.0, "partner": 0.0,
               "convergence": 11.05, "nudge": 6.5, "model": 0.75}
    assert {name: tally.seconds for name, tally in found.items()} == {
        name: pytest.approx(value, rel=1e-12, abs=0) for name, value in seconds.items()}


def test_totals_of_the_old_algorithm_against_a_hand_count():
    found = totals_of(CASES / "before")
    assert {name: figures(tally) for name, tally in found.items()} == {
        "search": (0, 0, 0, None),
        "first run": (2, 1, 1030, pytest.approx(100 / 1000, rel=1e-12, abs=0)),
        "doubling": (2, 0, 6000, pytest.approx(2500 / 6000, rel=1e-12, abs=0)),
        "edge points": (1, 0, 3000, pytest.approx(0.5, rel=1e-12, abs=0)),
        "spans widened": (0, 0, 0, None),
        "partner": (0, 0, 0, None),
        "convergence": (2, 0, 14000, pytest.approx(0.5, rel=1e-12, abs=0)),
        "nudge": (1, 0, 1500, pytest.approx(0.5, rel=1e-12, abs=0)),
        "model": (2, 0, 16000, None),
    }
    assert found["convergence"].seconds == pytest.approx(14.0, rel=1e-12, abs=0)


def test_the_kind_table_ends_with_the_sum_over_every_kind():
    headings, body = cost.kind_table(cost.tally_results(CASES / "results", PAD, CORNER))
    assert headings == ["kind", "runs", "stopped", "time points", "ngspice s", "settled %"]
    assert [row[0] for row in body] == [*cost.KINDS, "all"]
    assert body[-1] == ["all", "22", "2", "9800", "34.0", f"{2605 / 6450 * 100:.1f}"]
    assert body[cost.KINDS.index("model")][-1] == ""
    assert body[cost.KINDS.index("nudge")][1:] == ["2", "0", "1300", "6.5", "46.2"]


def test_network_rows_keep_the_stored_order_and_only_the_kinds_run():
    _, body = cost.network_table(cost.tally_results(CASES / "results", PAD, CORNER))
    assert [(row[0], row[1], row[2]) for row in body] == [
        *[("playback", "heavy_load", kind) for kind in ("search", "first run", "edge points", "spans widened", "convergence",
                                                        "nudge", "model")],
        *[("playback", "long_line", kind) for kind in ("search", "first run", "doubling", "edge points", "convergence", "model")],
        *[("study", "load_33r", kind) for kind in ("search", "first run", "convergence", "model")],
    ]
    assert body[0][3:] == ["2", "0", "300", "1.5", "53.3"]


def test_a_run_without_a_settled_count_is_named_and_left_out_of_the_share():
    rows = cost.tally_results(CASES / "results", PAD, CORNER)
    search = dict((network, kinds) for _, network, kinds in rows)["long_line"]["search"]
    assert search.uncounted == [f"{CASES / 'results' / PAD / CORNER / 'playback.json'}: long_line, settling search"]
    assert search.share() == pytest.approx(50 / 250, rel=1e-12, abs=0)


def test_a_stopped_run_counts_its_cost_but_not_in_the_share():
    rows = cost.tally_results(CASES / "results", PAD, CORNER)
    edges = dict((network, kinds) for _, network, kinds in rows)["heavy_load"]["edge points"]
    assert (edges.runs, edges.stopped, edges.points, edges.share()) == (1, 1, 50, None)
    assert edges.seconds == pytest.approx(0.25, rel=1e-12, abs=0)
    assert cost.cells(edges)[-1] == "none counted"


@pytest.mark.parametrize("order", [[0, 1], [1, 0]])
def test_totals_do_not_depend_on_the_order_of_the_points(tmp_path, order):
    folder = tmp_path / PAD / CORNER
    shutil.copytree(CASES / "results" / PAD / CORNER, folder)
    data = json.loads((folder / "playback.json").read_text())
    data["points"] = [data["points"][index] for index in order]
    (folder / "playback.json").write_text(json.dumps(data))
    found = totals_of(tmp_path)
    assert figures(found["search"]) == (5, 0, 820, pytest.approx(270 / 670, rel=1e-12, abs=0))
    assert figures(found["edge points"]) == (2, 1, 600, pytest.approx(0.2, rel=1e-12, abs=0))


# stored results that cannot be read

@pytest.mark.parametrize("case, message", [
    ("missing", "no playback results"),
    ("garbled", "cannot be read"),
    ("cached", "came from the cache"),
    ("no_seconds", "has no 'seconds'"),
    ("unknown_reason", "unknown reason 'step halved'"),
    ("too_many_settled", "301 settled points of 300"),
    ("no_tries", "records no run"),
])
def test_results_that_cannot_be_counted_fail(case, message):
    with pytest.raises(cost.CostError, match=message):
        cost.tally_results(CASES / case, PAD, CORNER, ["playback"])


def test_results_stored_under_another_corner_fail(tmp_path):
    shutil.copytree(CASES / "results" / PAD / CORNER, tmp_path / PAD / "typ")
    with pytest.raises(cost.CostError, match="holds sg13g2_IOPadOut4mA at slow, not sg13g2_IOPadOut4mA at typ"):
        cost.tally_results(tmp_path, PAD, "typ")


def test_a_missing_part_fails_though_the_other_is_there(tmp_path):
    (tmp_path / PAD / CORNER).mkdir(parents=True)
    shutil.copy(CASES / "results" / PAD / CORNER / "playback.json", tmp_path / PAD / CORNER)
    with pytest.raises(cost.CostError, match="no study results"):
        cost.tally_results(tmp_path, PAD, CORNER)


@pytest.mark.parametrize("value", [-1, 1.5, True, "300", None])
def test_points_that_are_no_count_fail(value):
    entry = {"deck": "transistor", "why": "convergence", "outcome": "ran", "points": value, "seconds": 1.0}
    with pytest.raises(cost.CostError, match="not a count"):
        cost.run_cost(entry, "here")


@pytest.mark.parametrize("value", [-0.001, float("nan"), float("inf"), "1.0", None])
def test_seconds_that_are_no_time_fail(value):
    entry = {"deck": "transistor", "why": "convergence", "outcome": "ran", "points": 10, "seconds": value}
    with pytest.raises(cost.CostError, match="not a time"):
        cost.run_cost(entry, "here")


def test_the_table_command_prints_nothing_but_the_reason_on_a_bad_file(capsys):
    assert cost.main(["table", str(CASES / "no_seconds"), "--pad", PAD, "--corner", CORNER, "--part", "playback"]) == 2
    output = capsys.readouterr()
    assert output.out == ""
    assert "has no 'seconds'" in output.err


# output styles

def test_rst_table_has_rules_as_wide_as_its_columns(capsys):
    assert cost.main(["table", str(CASES / "results"), "--pad", PAD, "--corner", CORNER, "--rst"]) == 0
    lines = capsys.readouterr().out.splitlines()
    rules = [index for index, line in enumerate(lines) if line.startswith("=")]
    assert len(rules) == 6
    widths = [len(word) for word in lines[rules[3]].split()]
    assert widths == [len("spans widened"), len("runs"), len("stopped"), len("time points"), len("ngspice s"), len("settled %")]
    assert lines[rules[5] - 1].split() == ["all", "22", "2", "9800", "34.0", "40.4"]
    assert "long_line, settling search" in lines[-1]


def test_markdown_table_has_one_cell_per_heading(capsys):
    assert cost.main(["table", str(CASES / "before"), "--pad", PAD, "--corner", CORNER, "--markdown"]) == 0
    rows = [line for line in capsys.readouterr().out.splitlines() if line.startswith("|")]
    assert rows[0].split("|")[1].strip() == "part"
    assert all(line.count("|") == 9 for line in rows[:8])
    assert rows[-1].replace(" ", "") == "|all|10|1|41530|26.5|46.5|"


# analyses of a run and the floor

def test_floor_sums_ngspice_seconds_over_every_job():
    total, analyses = cost.floor(RUNS, JOBS)
    assert total == pytest.approx(0.25 + 0.25 + 1.5 + 0.125 + 2.0, rel=1e-12, abs=0)
    assert analyses == 5


def test_floor_fails_on_a_missing_job():
    with pytest.raises(cost.CostError, match="no analyses file .*playback-long_line"):
        cost.floor(RUNS, [*JOBS, "playback-long_line"])


def test_floor_fails_on_a_job_the_check_does_not_run():
    with pytest.raises(cost.CostError, match="does not run: study-load_33r"):
        cost.floor(RUNS, JOBS[:2])


@pytest.mark.parametrize("case, message", [
    ("cached", "came from the cache"),
    ("no_seconds", "has no ngspice seconds"),
    ("negative_seconds", "not a time"),
    ("empty", "holds no list of analyses"),
    ("garbled", "cannot be read"),
    ("missing", "no analyses file"),
])
def test_analyses_that_cannot_be_summed_fail(case, message):
    with pytest.raises(cost.CostError, match=message):
        cost.read_analyses(CASES / "analyses" / f"{case}.json")


def test_a_cached_record_fails_the_floor(tmp_path):
    runs = tmp_path / "runs"
    shutil.copytree(RUNS, runs)
    shutil.copy(CASES / "analyses" / "cached.json", runs / "playback-heavy_load" / "analyses.json")
    with pytest.raises(cost.CostError, match="did not run cold"):
        cost.floor(runs, JOBS)


def test_job_names_follow_the_parts_and_the_networks(tmp_path):
    gate, study = tmp_path / "gate", tmp_path / "gate" / "terminations"
    study.mkdir(parents=True)
    shutil.copy(kit.ROOT / "tests" / "cases" / "long_line.cir", gate)
    shutil.copy(kit.ROOT / "tests" / "cases" / "heavy_load.cir", gate)
    shutil.copy(kit.ROOT / "tests" / "cases" / "terminations" / "load_33r.cir", study)
    assert cost.job_names(["tables", "playback", "study"], gate, study) == [
        "tables", "playback-heavy_load", "playback-long_line", "study-load_33r"]
    assert cost.job_names(["study"], gate, study) == ["study-load_33r"]


# ratio

def test_ratio_of_wall_to_floor():
    assert cost.ratios(30.0, 10.0, 2) == (pytest.approx(3.0, rel=1e-12, abs=0), pytest.approx(6.0, rel=1e-12, abs=0))
    assert cost.ratios(10.0, 30.0, 1) == (pytest.approx(1 / 3, rel=1e-12, abs=0), pytest.approx(1 / 3, rel=1e-12, abs=0))


@pytest.mark.parametrize("wall, total, workers", [(1.0, 0.0, 2), (0.0, 1.0, 2), (1.0, 1.0, 0)])
def test_no_ratio_without_a_time_or_a_worker(wall, total, workers):
    with pytest.raises(cost.CostError, match="no ratio"):
        cost.ratios(wall, total, workers)


# the working folder and the check

def build_folder(root, ibis=True, full=True):
    (root / "netlist").mkdir(parents=True)
    (root / "netlist" / netlist.NAME).write_text("* cells\n")
    (root / "netlist" / netlist.STAMP).write_text("stamp\n")
    for folder, wanted in ((root / "ibis", ibis), (root / "ibis" / "full", full)):
        folder.mkdir(parents=True, exist_ok=True)
        if wanted:
            (folder / kit.file_name(PAD)).write_text(f"[IBIS Ver] 7.0 in {folder.name}\n")
    return root


@pytest.mark.parametrize("ibis, full, chosen", [
    (True, True, ("ibis", kit.file_name(PAD))),
    (True, False, ("ibis", kit.file_name(PAD))),
    (False, True, ("full", kit.file_name(PAD))),
])
def test_default_ibis_prefers_the_written_file_to_the_full_one(tmp_path, ibis, full, chosen):
    found = cost.default_ibis(build_folder(tmp_path / "build", ibis, full), PAD)
    assert (found.parent.name, found.name) == chosen


def test_default_ibis_fails_without_a_file(tmp_path):
    with pytest.raises(cost.CostError, match="no IBIS file sg13g2_iopadout4ma.ibs"):
        cost.default_ibis(build_folder(tmp_path / "build", False, False), PAD)


def test_prepare_links_the_inputs_and_leaves_out_the_cache(tmp_path):
    build = build_folder(tmp_path / "build")
    folder = tmp_path / "work"
    linked = cost.prepare(folder, build, build / "ibis" / "full" / kit.file_name(PAD))
    assert linked.as_posix() == f"build/ibis/{kit.file_name(PAD)}"
    assert (folder / linked).resolve() == (build / "ibis" / "full" / kit.file_name(PAD)).resolve()
    for name in (netlist.NAME, netlist.STAMP):
        assert (folder / "build" / "netlist" / name).resolve() == (build / "netlist" / name).resolve()
    assert sorted(path.name for path in (folder / "build").iterdir()) == ["ibis", "netlist"]


def test_prepare_refuses_a_folder_that_is_not_empty(tmp_path):
    build = build_folder(tmp_path / "build")
    (tmp_path / "work").mkdir()
    (tmp_path / "work" / "left").write_text("")
    with pytest.raises(cost.CostError, match="not empty"):
        cost.prepare(tmp_path / "work", build, build / "ibis" / kit.file_name(PAD))


def test_prepare_fails_without_the_netlist_stamp(tmp_path):
    build = build_folder(tmp_path / "build")
    (build / "netlist" / netlist.STAMP).unlink()
    with pytest.raises(cost.CostError, match=f"no .*{netlist.STAMP}"):
        cost.prepare(tmp_path / "work", build, build / "ibis" / kit.file_name(PAD))


@pytest.mark.parametrize("code", [0, 1])
def test_a_verdict_of_the_check_gives_its_wall_time(tmp_path, code):
    wall, found = cost.run_check(tmp_path, [sys.executable, "-c", f"import sys, time; time.sleep(0.2); sys.exit({code})"])
    assert found == code
    assert wall >= 0.2


@pytest.mark.parametrize("code", [2, 3, -9])
def test_a_check_that_fails_fails_the_command(tmp_path, code):
    script = f"import os, sys; print('iscorr: the transistor side failed', file=sys.stderr); " + (
        f"os.kill(os.getpid(), {-code})" if code < 0 else f"sys.exit({code})")
    with pytest.raises(cost.CostError, match=f"exited with {code}(.|\n)*the transistor side failed"):
        cost.run_check(tmp_path, [sys.executable, "-c", script])


def test_the_check_runs_with_this_project_first_on_its_path(tmp_path):
    script = "import os, sys; print(os.environ['PYTHONPATH'].split(os.pathsep)[0]); sys.exit(1)"
    cost.run_check(tmp_path, [sys.executable, "-c", script])
    assert (tmp_path / "check.out").read_text().strip() == str(kit.ROOT)


def test_run_prints_no_figure_when_the_check_exits_with_2(tmp_path, capsys):
    build = build_folder(tmp_path / "build")
    arguments = ["run", "--pad", PAD, "--corner", CORNER, "--part", "tables", "-j", "1", "--build", str(build),
                 "--keep", str(tmp_path / "work")]
    assert cost.main(arguments) == 2
    output = capsys.readouterr()
    assert output.out == ""
    assert "the check exited with 2" in output.err
    assert not (tmp_path / "work" / "build" / "cache").exists()


def test_run_fails_without_a_working_netlist(tmp_path, capsys):
    build = build_folder(tmp_path / "build")
    shutil.rmtree(build / "netlist")
    assert cost.main(["run", "--pad", PAD, "--corner", CORNER, "--build", str(build), "--keep", str(tmp_path / "work")]) == 2
    output = capsys.readouterr()
    assert output.out == ""
    assert f"no {build / 'netlist' / netlist.NAME}" in output.err


# figures of two checks, point by point

BASE = {"rise": 1.0e-9, "fall": 2.0e-9, "duty": 0.5, "high": 3.0, "low": 0.001}


def stored(folder, points, part="playback"):
    path = folder / PAD / CORNER / f"{part}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    key = "points" if part == "playback" else "study"
    path.write_text(json.dumps({key: points}))


def point(network, transistor=None, model=None, errors=None, half=20e-9, step=9.3e-12):
    return {"network": network, "half": half, "step": step, "transistor": {**BASE, **(transistor or {})},
            "model": {**BASE, **(model or {})}, "errors": {"rise_pct": 0.0, "fall_pct": 0.0, "duty_pct": 0.0, "high_mv": 0.0,
                                                          "low_mv": 0.0, **(errors or {})}}


def pair(tmp_path, after_points, before_points=None):
    before, after = tmp_path / "before", tmp_path / "after"
    stored(before, before_points or [point(each["network"]) for each in after_points])
    stored(after, after_points)
    return before, after


@pytest.mark.parametrize("change, moved", [(1.00501, True), (1.00499, False), (0.99499, True), (0.99501, False)])
def test_an_edge_just_past_the_tolerance_is_beyond_it(tmp_path, change, moved):
    before, after = pair(tmp_path, [point("net", transistor={"rise": 1.0e-9 * change})])
    (_, _, _, _, _, _, changes, _), = cost.compare(before, after, PAD, CORNER, ("playback",))
    assert changes[("transistor", "rise")] == pytest.approx((change - 1) * 100, rel=1e-9, abs=0)
    assert cost.beyond(changes, 0.5, 1.0) == (["transistor rise"] if moved else [])


@pytest.mark.parametrize("shift, moved", [(1.001e-3, True), (0.999e-3, False), (-1.001e-3, True)])
def test_a_level_just_past_a_millivolt_is_beyond_it(tmp_path, shift, moved):
    before, after = pair(tmp_path, [point("net", model={"high": 3.0 + shift})])
    (*_, changes, _), = cost.compare(before, after, PAD, CORNER, ("playback",))
    assert changes[("model", "high")] == pytest.approx(shift * 1e3, rel=1e-6, abs=0)
    assert cost.beyond(changes, 0.5, 1.0) == (["model high"] if moved else [])


@pytest.mark.parametrize("order", [(0.2, 0.4), (0.4, 0.2)])
def test_the_largest_change_is_taken_over_the_points_in_either_order(tmp_path, capsys, order):
    points = [point(f"net{index}", transistor={"fall": 2.0e-9 * (1 + value / 100)}, errors={"fall_pct": -value})
              for index, value in enumerate(order)]
    before, after = pair(tmp_path, points)
    assert cost.main(["compare", str(before), str(after), "--pad", PAD, "--corner", CORNER, "--part", "playback"]) == 0
    said = capsys.readouterr().out
    assert "largest transistor change of a well-posed metric: rise 0.000, fall 0.400" in said
    assert "largest error change of a well-posed metric: rise 0.000, fall 0.400" in said


def test_a_figure_beyond_the_tolerance_ends_the_command_with_1(tmp_path, capsys):
    before, after = pair(tmp_path, [point("net", transistor={"duty": 0.5 * 1.006})])
    assert cost.main(["compare", str(before), str(after), "--pad", PAD, "--corner", CORNER, "--part", "playback"]) == 1
    assert "slow playback net: transistor duty" in capsys.readouterr().out


def test_checks_of_other_networks_cannot_be_compared(tmp_path):
    before, after = pair(tmp_path, [point("one")], [point("two")])
    with pytest.raises(cost.CostError, match="different networks: one, two"):
        cost.compare(before, after, PAD, CORNER, ("playback",))


@pytest.mark.parametrize("damage, message", [
    ("missing", "no stored part"),
    ("garbled", "cannot be read"),
    ("empty", "holds no points"),
    ("nan", "the transistor rise is nan"),
])
def test_a_stored_check_that_cannot_be_compared_fails(tmp_path, damage, message):
    before, after = pair(tmp_path, [point("net")])
    path = after / PAD / CORNER / "playback.json"
    if damage == "missing":
        path.unlink()
    elif damage == "garbled":
        path.write_text('{"points": [')
    elif damage == "empty":
        path.write_text('{"points": []}')
    else:
        path.write_text(json.dumps({"points": [point("net", transistor={"rise": float("nan")})]}).replace("NaN", "NaN"))
    with pytest.raises(cost.CostError, match=message):
        cost.compare(before, after, PAD, CORNER, ("playback",))


@pytest.mark.parametrize("side", ["before", "after"])
def test_a_metric_ill_posed_in_either_check_is_not_judged(tmp_path, capsys, side):
    moved = point("net", transistor={"fall": 2.0e-9 * 1.02})
    plain = point("net")
    (moved if side == "after" else plain)["ill_posed"] = {"fall": ["crossed 3 times"], "rise": []}
    before, after = pair(tmp_path, [moved], [plain])
    assert cost.main(["compare", str(before), str(after), "--pad", PAD, "--corner", CORNER, "--part", "playback"]) == 0
    said = capsys.readouterr().out
    assert "not judged: slow playback net: transistor fall" in said
    assert "largest transistor change of a well-posed metric: rise 0.000, fall 0.000" in said
