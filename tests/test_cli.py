import hashlib
import json
import math
import os
import re
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

from iscorr import IscorrError, checkpoint, cli, kit, metrics, pending
from iscorr.ibis import parser

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"


def iscorr(folder, *arguments, module="iscorr", environment=(), denied=False):
    """denied takes away root's override of file permissions."""
    line = [sys.executable, "-m", module, *arguments]
    if denied and os.geteuid() == 0:
        # Root reads and writes any file whatever its mode, so it gives up the two capabilities that allow it.
        setpriv = shutil.which("setpriv")
        assert setpriv, "setpriv (util-linux) is needed to deny root a file"
        line = [setpriv, "--bounding-set", "-dac_override,-dac_read_search", *line]
    return subprocess.run(line, cwd=folder, env={**os.environ, "PYTHONPATH": str(ROOT), **dict(environment)},
                          capture_output=True, text=True, timeout=60)


def one_line(finished):
    lines = finished.stderr.strip().splitlines()
    assert len(lines) == 1, finished.stderr
    return lines[0]


def kit_pad_file(folder):
    """The hand-written parser case with its model named after a kit pad."""
    text = (CASES / "ibis" / "handwritten.ibs").read_text()
    path = folder / "handwritten.ibs"
    path.write_text(re.sub(r"\bout4ma\b", "sg13g2_IOPadOut4mA", text))
    return path


def kit_pad_component(folder, second=None):
    """The hand-written parser case with its [Component] named after a kit pad, and a second model where named."""
    text = re.sub(r"(?m)^\[Component\]\s+sg13g2_io$", "[Component]       sg13g2_IOPadOut4mA", (CASES / "ibis" / "handwritten.ibs").read_text())
    if second:
        head, model = text.split("[Model]", 1)
        body = model.split("[End]")[0]
        text = f"{head}[Model]{body}[Model]{body.replace('out4ma', second, 1)}[End]\n"
    path = folder / "handwritten.ibs"
    path.write_text(text)
    return parser.parse(path)


def test_component_named_after_a_kit_pad_gives_its_one_model(tmp_path):
    component = kit_pad_component(tmp_path)
    assert list(component.models) == ["out4ma"]
    pad, model = cli.model_of(component)
    assert (pad, model.name) == ("sg13g2_IOPadOut4mA", "out4ma")


def test_component_named_after_a_kit_pad_with_two_other_models_is_refused(tmp_path):
    component = kit_pad_component(tmp_path, "out8ma")
    assert list(component.models) == ["out4ma", "out8ma"]
    with pytest.raises(IscorrError, match=r"no \[Model\] is named after a kit pad \(out4ma, out8ma\)$"):
        cli.model_of(component)


def test_unknown_pad_lists_the_kit_pads(tmp_path):
    finished = iscorr(tmp_path, "extract", "--pad", "nokit_pad")
    assert finished.returncode == 2
    line = one_line(finished)
    assert line.startswith("iscorr: unknown pad nokit_pad; the kit's pads are ")
    assert all(pad in line for pad in kit.pads())
    assert list(tmp_path.iterdir()) == []


def test_unknown_corner_lists_the_corners(tmp_path):
    finished = iscorr(tmp_path, "extract", "--pad", "sg13g2_IOPadOut16mA", "--corner", "typ,tt")
    assert finished.returncode == 2
    assert one_line(finished) == "iscorr: unknown corner tt; the corners are typ, slow, fast"
    assert list(tmp_path.iterdir()) == []


def test_pad_not_built_yet(tmp_path):
    finished = iscorr(tmp_path, "extract", "--pad", "sg13g2_IOPadOut30mA")
    assert finished.returncode == 2
    assert "iscorr models sg13g2_IOPadOut4mA, sg13g2_IOPadOut16mA" in one_line(finished)


def test_check_of_a_missing_file(tmp_path):
    finished = iscorr(tmp_path, "check", "absent.ibs")
    assert finished.returncode == 2
    assert one_line(finished) == "iscorr: no IBIS file absent.ibs"


def test_check_with_a_network_lacking_the_subcircuit(tmp_path):
    path = kit_pad_file(tmp_path)
    network = CASES / "bad" / "no_network.cir"
    finished = iscorr(tmp_path, "check", path.name, "--net", str(network))
    assert finished.returncode == 2
    assert one_line(finished) == f"iscorr: the network file {network} has no subcircuit 'network pad probe'"


TABLES_AT_TYP = ("check", "handwritten.ibs", "--part", "tables", "--corner", "typ", "-j", "1")


def test_check_of_the_tables_in_an_empty_folder_writes_the_working_netlist(tmp_path):
    kit_pad_file(tmp_path)
    finished = iscorr(tmp_path, *TABLES_AT_TYP)
    assert finished.returncode == 1, finished.stderr
    assert finished.stderr == ""
    assert re.search(r"(?m)^  pulldown +3 ", finished.stdout)
    assert "Verdict for sg13g2_IOPadOut4mA at typ: miss" in finished.stdout
    assert (tmp_path / "build" / "results" / "sg13g2_IOPadOut4mA" / "typ" / "tables.json").is_file()
    working = tmp_path / "build" / "netlist"
    assert (working / "sg13g2_io.spi").read_text() == cli.netlist.render()
    assert (working / "sg13g2_io.stamp").read_text() == cli.netlist.fingerprint() + "\n"


def test_check_keeps_a_working_netlist_patched_after_extraction(tmp_path):
    kit_pad_file(tmp_path)
    target = cli.netlist.ensure(tmp_path)
    planted = target.read_text().replace("w=4.4um", "w=2.2um", 1)
    assert planted != target.read_text()
    target.write_text(planted)
    finished = iscorr(tmp_path, *TABLES_AT_TYP)
    assert finished.returncode == 1, finished.stderr
    assert target.read_text() == planted


def test_check_stops_on_a_working_netlist_of_another_kit(tmp_path):
    kit_pad_file(tmp_path)
    target = cli.netlist.ensure(tmp_path)
    stamp = target.parent / "sg13g2_io.stamp"
    stamp.write_text("0" * 64 + "\n")
    refused(iscorr(tmp_path, *TABLES_AT_TYP),
            "iscorr: the working netlist build/netlist/sg13g2_io.spi was made from another kit or generator; run iscorr extract again")
    assert stamp.read_text() == "0" * 64 + "\n"
    assert target.read_text() == cli.netlist.render()
    assert not (tmp_path / "build" / "runs").exists()


def test_refused_check_in_an_empty_folder_writes_no_working_netlist(tmp_path):
    kit_pad_file(tmp_path)
    (tmp_path / "build" / "results" / "sg13g2_IOPadOut4mA").mkdir(parents=True)
    (tmp_path / "build" / "results" / "sg13g2_IOPadOut4mA" / "typ").write_text("")
    refused(iscorr(tmp_path, *TABLES_AT_TYP), "iscorr: the results folder build/results/sg13g2_IOPadOut4mA/typ is a file")
    assert not (tmp_path / "build" / "netlist").exists()


def test_check_where_a_missing_working_netlist_cannot_be_written_is_refused(tmp_path):
    kit_pad_file(tmp_path)
    (tmp_path / "build" / "netlist").mkdir(parents=True)
    locked(tmp_path / "build" / "netlist", 0o555)
    refused(iscorr(tmp_path, *TABLES_AT_TYP, denied=True), "iscorr: the working folder build/netlist is not writable")
    assert not (tmp_path / "build" / "runs").exists()


NOT_BUILT = (["export"], ["report"], ["check", "absent.ibs", "--pkg", "on"])


def test_commands_not_built_yet(tmp_path):
    for arguments in NOT_BUILT:
        finished = iscorr(tmp_path, *arguments)
        assert finished.returncode != 0
        assert "not built yet" in one_line(finished)


def test_not_built_message_names_its_pending_row(tmp_path):
    rows = {line.split()[0] for line in (ROOT / "signoff" / "pending").read_text().splitlines()
            if line.strip() and not line.startswith("#")}
    for arguments in NOT_BUILT:
        assert one_line(iscorr(tmp_path, *arguments)).split()[-1] in rows


# bad paths

def refused(finished, message):
    assert finished.returncode == 2, finished.stdout + finished.stderr
    assert finished.stderr.strip() == message


def locked(path, mode):
    path.chmod(mode)
    return path


def test_extract_into_an_existing_file_is_refused(tmp_path):
    (tmp_path / "afile").write_text("")
    refused(iscorr(tmp_path, "extract", "--pad", "sg13g2_IOPadOut4mA", "-o", "afile"), "iscorr: the output folder afile is a file")
    assert sorted(path.name for path in tmp_path.iterdir()) == ["afile"]


def test_extract_below_a_file_is_refused(tmp_path):
    (tmp_path / "afile").write_text("")
    refused(iscorr(tmp_path, "extract", "--pad", "sg13g2_IOPadOut4mA", "-o", "afile/ibis"),
            "iscorr: the output folder afile/ibis cannot be made, since afile is a file")
    assert not (tmp_path / "build").exists()


def test_extract_where_the_file_or_full_folder_cannot_be_written_is_refused(tmp_path):
    (tmp_path / "one" / "sg13g2_iopadout4ma.ibs").mkdir(parents=True)
    refused(iscorr(tmp_path, "extract", "--pad", "sg13g2_IOPadOut4mA", "-o", "one"), "iscorr: the IBIS file one/sg13g2_iopadout4ma.ibs is a folder")
    (tmp_path / "two").mkdir()
    (tmp_path / "two" / "full").write_text("")
    refused(iscorr(tmp_path, "extract", "--pad", "sg13g2_IOPadOut4mA", "-o", "two"), "iscorr: the output folder two/full is a file")
    assert not (tmp_path / "build").exists()


def test_extract_into_a_folder_without_write_permission_is_refused(tmp_path):
    (tmp_path / "out").mkdir(mode=0o555)
    refused(iscorr(tmp_path, "extract", "--pad", "sg13g2_IOPadOut4mA", "-o", "out", denied=True), "iscorr: the output folder out is not writable")
    assert not (tmp_path / "build").exists()


def test_extract_in_a_working_folder_without_write_permission_is_refused(tmp_path):
    work = tmp_path / "work"
    work.mkdir(mode=0o555)
    refused(iscorr(work, "extract", "--pad", "sg13g2_IOPadOut4mA", "-o", str(tmp_path / "out"), denied=True),
            f"iscorr: the working folder build/netlist cannot be made in {work}, which is not writable")


def test_extract_of_too_few_corners_is_refused(tmp_path):
    refused(iscorr(tmp_path, "extract", "--pad", "sg13g2_IOPadOut4mA", "--corner", "typ,fast"),
            "iscorr: extraction fills the typ, min and max columns from the corners typ, slow, fast; --corner typ,fast leaves out slow")
    assert list(tmp_path.iterdir()) == []


def test_extract_with_a_fixture_or_worker_count_out_of_range_is_refused(tmp_path):
    for value in ("0", "-50", "nan", "inf"):
        refused(iscorr(tmp_path, "extract", "--pad", "sg13g2_IOPadOut4mA", "--fixture", value),
                f"iscorr: the fixture resistance must be positive and finite, got {float(value):g} ohm")
    refused(iscorr(tmp_path, "extract", "--pad", "sg13g2_IOPadOut4mA", "-j", "0"), "iscorr: -j takes a count of one or more workers, got 0")
    assert list(tmp_path.iterdir()) == []


def test_check_of_a_folder_or_an_unreadable_file_is_refused(tmp_path):
    (tmp_path / "adir").mkdir()
    refused(iscorr(tmp_path, "check", "adir"), "iscorr: the IBIS file adir is a folder")
    locked(kit_pad_file(tmp_path), 0)
    refused(iscorr(tmp_path, "check", "handwritten.ibs", denied=True), "iscorr: the IBIS file handwritten.ibs cannot be read: Permission denied")


def test_check_on_a_network_folder_or_an_unreadable_network_is_refused(tmp_path):
    kit_pad_file(tmp_path)
    (tmp_path / "adir").mkdir()
    refused(iscorr(tmp_path, "check", "handwritten.ibs", "--net", "adir"), "iscorr: the network file adir is a folder")
    locked(Path(shutil.copy(CASES / "tline_probe.cir", tmp_path)), 0)
    refused(iscorr(tmp_path, "check", "handwritten.ibs", "--net", "tline_probe.cir", denied=True),
            "iscorr: the network file tline_probe.cir cannot be read: Permission denied")


def stamped_netlist(folder):
    """A working netlist with the stamp of the kit on this machine, so that the check reaches its folders."""
    target = folder / "build" / "netlist"
    target.mkdir(parents=True)
    (target / "sg13g2_io.spi").write_text("* stand-in for the working netlist\n")
    (target / "sg13g2_io.stamp").write_text(cli.netlist.fingerprint() + "\n")
    return target


def test_check_in_a_working_folder_without_write_permission_is_refused(tmp_path):
    kit_pad_file(tmp_path)
    stamped_netlist(tmp_path)
    locked(tmp_path / "build", 0o555)
    refused(iscorr(tmp_path, "check", "handwritten.ibs", "--net", str(CASES / "tline_probe.cir"), denied=True),
            "iscorr: the working folder build/runs cannot be made in build, which is not writable")


def test_check_where_a_results_folder_is_a_file_is_refused(tmp_path):
    kit_pad_file(tmp_path)
    stamped_netlist(tmp_path)
    (tmp_path / "build" / "results" / "sg13g2_IOPadOut4mA").mkdir(parents=True)
    (tmp_path / "build" / "results" / "sg13g2_IOPadOut4mA" / "slow").write_text("")
    refused(iscorr(tmp_path, "check", "handwritten.ibs", "--net", str(CASES / "tline_probe.cir")),
            "iscorr: the results folder build/results/sg13g2_IOPadOut4mA/slow is a file")
    assert not (tmp_path / "build" / "runs").exists()


def test_extract_where_the_results_folder_is_a_file_is_refused(tmp_path):
    (tmp_path / "build" / "results").mkdir(parents=True)
    (tmp_path / "build" / "results" / "sg13g2_IOPadOut4mA").write_text("")
    refused(iscorr(tmp_path, "extract", "--pad", "sg13g2_IOPadOut4mA"), "iscorr: the results folder build/results/sg13g2_IOPadOut4mA is a file")
    assert not (tmp_path / "build" / "netlist").exists()


def test_commands_without_the_kit_are_refused(tmp_path):
    kit_pad_file(tmp_path)
    nokit = tmp_path / "nokit"
    for arguments in (["extract", "--pad", "sg13g2_IOPadOut4mA"], ["check", "handwritten.ibs"]):
        refused(iscorr(tmp_path, *arguments, environment={"PDK_ROOT": str(nokit)}), f"iscorr: no ihp-sg13g2 kit under {nokit}")
    refused(iscorr(tmp_path, module="iscorr.hazard", environment={"PDK_ROOT": str(nokit)}), f"hazard: no ihp-sg13g2 kit under {nokit}")


def test_check_with_an_unreadable_working_netlist_or_stamp_is_refused(tmp_path):
    kit_pad_file(tmp_path)
    target = stamped_netlist(tmp_path)
    locked(target / "sg13g2_io.spi", 0)
    refused(iscorr(tmp_path, "check", "handwritten.ibs", "--net", str(CASES / "tline_probe.cir"), denied=True),
            "iscorr: the working netlist build/netlist/sg13g2_io.spi cannot be read: Permission denied")
    locked(target / "sg13g2_io.spi", 0o644)
    locked(target / "sg13g2_io.stamp", 0)
    refused(iscorr(tmp_path, "check", "handwritten.ibs", "--net", str(CASES / "tline_probe.cir"), denied=True),
            "iscorr: build/netlist/sg13g2_io.stamp: Permission denied")


BAD_SETTINGS = (
    ("SIGNOFF_HEADER", "absent.sp", "iscorr: SIGNOFF_HEADER absent.sp does not exist"),
    ("SIGNOFF_NETLIST", "adir", "iscorr: SIGNOFF_NETLIST adir is a folder"),
    ("SIGNOFF_VDD", "1,2", "iscorr: SIGNOFF_VDD is '1,2', which is not a number"),
    ("SIGNOFF_VDD", "nan", "iscorr: SIGNOFF_VDD is nan at corner typ, but the corner table gives 1.2"),
)


def test_check_with_bad_signoff_settings_is_refused(tmp_path):
    kit_pad_file(tmp_path)
    stamped_netlist(tmp_path)
    (tmp_path / "adir").mkdir()
    (tmp_path / "header.sp").write_text("* header\n")
    setting = {"SIGNOFF_CORNER": "typ", "SIGNOFF_HEADER": "header.sp", "SIGNOFF_NETLIST": "header.sp"}
    for name, value, message in BAD_SETTINGS:
        finished = iscorr(tmp_path, "check", "handwritten.ibs", "--net", str(CASES / "tline_probe.cir"), environment={**setting, name: value})
        refused(finished, message)


def test_check_with_no_workers_is_refused(tmp_path):
    kit_pad_file(tmp_path)
    refused(iscorr(tmp_path, "check", "handwritten.ibs", "-j", "0"), "iscorr: -j takes a count of one or more workers, got 0")


def test_pending_list_that_is_a_folder_or_unreadable_fails_in_one_line(tmp_path):
    (tmp_path / "adir").mkdir()
    locked(Path(shutil.copy(ROOT / "signoff" / "pending", tmp_path)), 0)
    for name, denied, reason in (("adir", False, "Is a directory"), ("pending", True, "Permission denied")):
        finished = iscorr(tmp_path, name, module="iscorr.pending", denied=denied)
        assert finished.returncode == 2
        assert one_line(finished) == f"pending: cannot read the pending list {name}: {reason}"
    assert not (tmp_path / "build").exists()


def test_hazard_refuses_arguments_and_a_working_folder_without_write_permission(tmp_path):
    refused(iscorr(tmp_path, "-j", "1", module="iscorr.hazard"), "hazard: python3 -m iscorr.hazard takes no arguments, got -j 1")
    work = tmp_path / "work"
    work.mkdir(mode=0o555)
    refused(iscorr(work, module="iscorr.hazard", denied=True),
            f"hazard: the working folder build/hazard cannot be made in {work}, which is not writable")


# verdict and exit status

def sound_point(network, ill=(), **errors):
    found = metrics.Metrics(3.0, 0.0, 1e-9, 1.2e-9, 0.5, *[math.nan] * 7)
    point = checkpoint.Point(network, half=20e-9, step=0.2e-9, transistor=found, model=found, levels=(3.0, 0.0),
                        ill_posed={metric: ["80 % rising crossing moves 24.4 %"] if metric in ill else [] for metric in metrics.METRICS},
                        errors={"rise_pct": 0.5, "fall_pct": -0.5, "duty_pct": 0.1, "high_mv": 0.2, "low_mv": 0.1, **errors})
    return point


def fake_result(pad, corner, points):
    return {"pad": pad, "corner": corner.name, "column": corner.column, "pairing": "[C Comp Corner]", "method": "two waveforms per edge",
            "iv": {"pulldown": {"points": 78, "error_pct": 0.09, "at": 1.0, "table": 1e-3, "fresh": 1e-3}},
            "ccomp": {"model": 216e-15, "measured": 215e-15, "score": 9.3}, "points": points}


def answer(pad, corner_name, task, found):
    """What check_job returns for a task, with found as the point of a playback or study task."""
    result = fake_result(pad, kit.corner(corner_name), [])
    if task[0] == "tables":
        return {key: value for key, value in result.items() if key != "points"}
    return {key: value for key, value in result.items() if key not in ("points", "iv", "ccomp")} | {"point": found}


def gather_here(function, arguments, jobs, name):
    """cli.gather_jobs run in this process."""
    outcomes = []
    for each in arguments:
        try:
            outcomes.append(function(*each))
        except IscorrError as error:
            outcomes.append(error)
    return outcomes


def check_with(monkeypatch, tmp_path, outcome, *arguments):
    """cli.main on the hand-written file with the corner jobs run in this process and answered by outcome."""
    monkeypatch.chdir(tmp_path)
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    path = kit_pad_file(tmp_path)
    working = tmp_path / "build" / "netlist" / "sg13g2_io.spi"
    working.parent.mkdir(parents=True, exist_ok=True)
    working.write_text("* stand-in for the working netlist\n")
    monkeypatch.setattr(cli.netlist, "require", lambda root: working)
    monkeypatch.setattr(cli, "gather_jobs", gather_here)

    def job(pad, ports, corner_name, model, task, given, root="."):
        if task[0] == "tables":
            return answer(pad, corner_name, task, None)
        found = outcome(kit.corner(corner_name), [Path(task[1]).stem])
        if isinstance(found, Exception):
            raise found
        return answer(pad, corner_name, task, found[0])

    monkeypatch.setattr(cli.check, "check_job", job)
    if "--corner" not in arguments:
        arguments = ("--corner", "typ", *arguments)
    return cli.main(["check", path.name, *arguments])


def test_check_exits_0_on_a_model_that_holds(monkeypatch, tmp_path, capsys):
    status = check_with(monkeypatch, tmp_path, lambda corner, names: [sound_point(name) for name in names])
    assert status == 0
    assert "Verdict for sg13g2_IOPadOut4mA at typ: pass" in capsys.readouterr().out
    for part in ("tables", "playback", "study"):
        assert (tmp_path / "build" / "results" / "sg13g2_IOPadOut4mA" / "typ" / f"{part}.json").is_file()


def test_check_exits_1_on_a_miss(monkeypatch, tmp_path, capsys):
    status = check_with(monkeypatch, tmp_path, lambda corner, names: [sound_point(name, fall_pct=9.72) for name in names])
    assert status == 1
    out = capsys.readouterr().out
    assert "Verdict for sg13g2_IOPadOut4mA at typ: miss" in out
    assert "fall_error_pct is 9.72 on" in out


def test_study_miss_is_reported_but_not_gated(monkeypatch, tmp_path, capsys):
    def outcome(corner, names):
        return [sound_point(name, fall_pct=9.72 if name == "terminated_line" else -0.5) for name in names]

    status = check_with(monkeypatch, tmp_path, outcome)
    assert status == 0
    out = capsys.readouterr().out
    study = out[out.index("Termination study, not gated"):]
    assert "Verdict for sg13g2_IOPadOut4mA at typ: pass" in out
    assert "terminated_line fall +9.72 %" in study
    stored = json.loads((tmp_path / "build" / "results" / "sg13g2_IOPadOut4mA" / "typ" / "study.json").read_text())
    assert stored["study_misses"] == [["terminated_line", "fall", 9.72]]
    assert len(stored["file_sha256"]) == 64


def test_file_rewritten_while_its_check_runs_is_not_matched_by_the_audit(monkeypatch, tmp_path):
    parsed = {}

    def outcome(corner, names):
        path = tmp_path / "handwritten.ibs"
        if not parsed:
            parsed["sha256"] = hashlib.sha256(path.read_bytes()).hexdigest()
            path.write_text(path.read_text().replace("[File Rev]", "| rewritten by a later extraction\n[File Rev]", 1))
        return [sound_point(name) for name in names]

    assert check_with(monkeypatch, tmp_path, outcome) == 0
    path = tmp_path / "handwritten.ibs"
    assert hashlib.sha256(path.read_bytes()).hexdigest() != parsed["sha256"]
    for part in ("tables", "playback", "study"):
        stored = json.loads((tmp_path / "build" / "results" / "sg13g2_IOPadOut4mA" / "typ" / f"{part}.json").read_text())
        assert stored["file_sha256"] == parsed["sha256"]
    assert pending.stored("sg13g2_IOPadOut4mA", "typ", path, tmp_path, ("tables", "playback", "study")) is None


def test_method_digest_of_a_check_is_taken_before_its_jobs_start(monkeypatch, tmp_path):
    events = []
    digest = cli.results.method_digest

    def recorded(*arguments, **options):
        events.append("digest")
        return digest(*arguments, **options)

    def outcome(corner, names):
        events.append("job")
        return [sound_point(name) for name in names]

    monkeypatch.setattr(cli.results, "method_digest", recorded)
    assert check_with(monkeypatch, tmp_path, outcome, "--corner", "typ,fast") == 0
    assert events.count("digest") == 2 and "job" in events
    assert events.index("job") > max(index for index, event in enumerate(events) if event == "digest")


def test_check_exits_1_on_a_single_ill_posed_network(monkeypatch, tmp_path, capsys):
    status = check_with(monkeypatch, tmp_path, lambda corner, names: [sound_point(name, ill=("rise", "duty")) for name in names],
                        "--net", str(CASES / "tline_probe.cir"))
    assert status == 1
    assert "Verdict for sg13g2_IOPadOut4mA at typ: undecided" in capsys.readouterr().out


def test_check_exits_2_when_the_transistor_waveform_fails(monkeypatch, tmp_path, capsys):
    failure = checkpoint.TransistorFailure("sg13g2_IOPadOut4mA at typ on tline_probe: the transistor waveform is not settled")
    status = check_with(monkeypatch, tmp_path, lambda corner, names: failure)
    assert status == 2
    assert capsys.readouterr().err.strip() == f"iscorr: {failure}"


def test_check_under_signoff_exits_0_after_its_figures(monkeypatch, tmp_path, capsys):
    header, cells = tmp_path / "header.sp", tmp_path / "cells.sp"
    header.write_text("* header\n")
    cells.write_text("* cells\n")
    for name, value in (("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", cells), ("SIGNOFF_VDD", "1.2")):
        monkeypatch.setenv(name, str(value))
    monkeypatch.setattr(cli, "signoff_setting", lambda: ("typ", "* header\n", cells))
    status = check_with(monkeypatch, tmp_path, lambda corner, names: [sound_point(name, fall_pct=9.72) for name in names])
    assert status == 0
    out = capsys.readouterr().out
    assert "fall_error_pct = 9.72" in out
    assert out.index("Verdict for") < out.index("fall_error_pct = ")


def test_failed_network_at_one_corner_leaves_the_others_reported(monkeypatch, tmp_path, capsys):
    failure = IscorrError("the pulldown table holds only zeros")

    def outcome(corner, names):
        if corner.name == "slow" and names == ["r60_z30_td3n_c3p2"]:
            return failure
        return [sound_point(name) for name in names]

    status = check_with(monkeypatch, tmp_path, outcome, "--corner", "typ,slow,fast", "--part", "playback")
    assert status == 2
    captured = capsys.readouterr()
    assert re.findall(r"Verdict for sg13g2_IOPadOut4mA at (\w+): (\w+)", captured.out) == [("typ", "pass"), ("fast", "pass")]
    assert captured.err.strip() == f"iscorr: sg13g2_IOPadOut4mA at slow, playback on r60_z30_td3n_c3p2: {failure}"
    results = tmp_path / "build" / "results" / "sg13g2_IOPadOut4mA"
    assert sorted(path.name for path in results.iterdir()) == ["fast", "typ"]


# parts and corners

def test_each_corner_is_judged_on_its_own(monkeypatch, tmp_path, capsys):
    def outcome(corner, names):
        return [sound_point(name, fall_pct=9.72 if corner.name == "slow" and name == "r60_z30_td3n_c3p2" else -0.5) for name in names]

    status = check_with(monkeypatch, tmp_path, outcome, "--corner", "typ,slow,fast", "--part", "playback")
    assert status == 1
    out = capsys.readouterr().out
    verdicts = re.findall(r"Verdict for sg13g2_IOPadOut4mA at (\w+): (\w+)", out)
    assert verdicts == [("typ", "pass"), ("slow", "miss"), ("fast", "pass")]
    assert "fall_error_pct is 9.72 on r60_z30_td3n_c3p2" in out
    results = tmp_path / "build" / "results" / "sg13g2_IOPadOut4mA"
    states = {corner: json.loads((results / corner / "playback.json").read_text())["verdict"]["state"] for corner in ("typ", "slow", "fast")}
    assert states == {"typ": "pass", "slow": "miss", "fast": "pass"}


def test_tables_part_runs_no_playback(monkeypatch, tmp_path, capsys):
    def outcome(corner, names):
        raise AssertionError("the tables part runs no network")

    status = check_with(monkeypatch, tmp_path, outcome, "--part", "tables")
    assert status == 0
    out = capsys.readouterr().out
    assert "Verdict for sg13g2_IOPadOut4mA at typ: pass" in out
    assert "Waveform metrics" not in out and "Termination study" not in out
    folder = tmp_path / "build" / "results" / "sg13g2_IOPadOut4mA" / "typ"
    assert sorted(path.name for path in folder.iterdir()) == ["tables.json"]


def test_parts_under_signoff_print_only_their_figures(monkeypatch, tmp_path, capsys):
    cells = tmp_path / "cells.sp"
    cells.write_text("* cells\n")
    monkeypatch.setattr(cli, "signoff_setting", lambda: ("typ", "* header\n", cells))
    check_with(monkeypatch, tmp_path, lambda corner, names: [sound_point(name) for name in names], "--part", "tables")
    printed = re.findall(r"^(\w+) = ", capsys.readouterr().out, re.M)
    assert printed == ["ccomp_error_score", "iv_midpoint_error_pct"]
    check_with(monkeypatch, tmp_path, lambda corner, names: [sound_point(name) for name in names], "--part", "playback")
    printed = re.findall(r"^(\w+) = ", capsys.readouterr().out, re.M)
    assert printed == ["rise_error_pct", "fall_error_pct", "duty_error_pct", "high_error_mv", "low_error_mv", "well_posed_points"]


def test_study_part_reports_its_misses_without_a_verdict(monkeypatch, tmp_path, capsys):
    def outcome(corner, names):
        return [sound_point(name, fall_pct=9.72 if name == "load_150r" else -0.5) for name in names]

    status = check_with(monkeypatch, tmp_path, outcome, "--part", "study")
    assert status == 0
    out = capsys.readouterr().out
    assert "Verdict for" not in out
    assert "load_150r fall +9.72 %" in out


def test_garbled_part_is_refused(monkeypatch, tmp_path, capsys):
    for given in ("tabels", ",", "tables,playbak"):
        status = check_with(monkeypatch, tmp_path, lambda corner, names: [], "--part", given)
        assert status == 2
        assert capsys.readouterr().err.strip() == f"iscorr: --part takes tables, playback, study, with commas between them; got '{given}'"


def test_study_with_given_networks_is_refused(monkeypatch, tmp_path, capsys):
    status = check_with(monkeypatch, tmp_path, lambda corner, names: [], "--net", str(CASES / "tline_probe.cir"), "--part", "study")
    assert status == 2
    assert "cannot run the termination study" in capsys.readouterr().err


# a worker that dies

def count_run(label):
    """The runs of a job before this one, counted in a marker file that the workers share."""
    marker = Path(f"{label}.runs")
    runs = len(marker.read_text()) if marker.exists() else 0
    marker.write_text("x" * (runs + 1))
    return runs


def runs_of(folder, label):
    marker = folder / f"{label}.runs"
    return len(marker.read_text()) if marker.exists() else 0


def mortal_check_job(pad, ports, corner_name, model, task, given, root="."):
    """check_job that dies as deaths.json says, exiting on the first run for "once" and killed on every run for
    "always"."""
    label = f"{corner_name}-{Path(task[1]).stem if task[1] else task[0]}"
    plan = json.loads(Path("deaths.json").read_text()).get(label)
    runs = count_run(label)
    if plan == "once" and runs == 0:
        os._exit(3)
    if plan == "always":
        os.kill(os.getpid(), signal.SIGKILL)
    return answer(pad, corner_name, task, sound_point(Path(task[1]).stem) if task[1] else None)


def mortal_job(label, plan):
    runs = count_run(label)
    if plan == "once" and runs == 0:
        os._exit(3)
    if plan == "always":
        os._exit(5)
    if plan == "waits for b" and runs == 0:
        for _ in range(400):
            if Path("b.runs").exists():
                break
            time.sleep(0.05)
    if plan == "dies once a and c run" and runs == 0:
        for _ in range(400):
            if Path("a.runs").exists() and Path("c.runs").exists():
                break
            time.sleep(0.05)
        os._exit(3)
    return f"{label} after {runs + 1} runs"


def mortal_extract_job(pad, corner_name, root=".", r_fixture=None):
    os._exit(5)


def check_with_deaths(monkeypatch, tmp_path, deaths):
    """cli.main on the hand-written file with the real worker pool and mortal_check_job."""
    monkeypatch.chdir(tmp_path)
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    (tmp_path / "deaths.json").write_text(json.dumps(deaths))
    path = kit_pad_file(tmp_path)
    working = tmp_path / "build" / "netlist" / "sg13g2_io.spi"
    working.parent.mkdir(parents=True)
    working.write_text("* stand-in for the working netlist\n")
    monkeypatch.setattr(cli.netlist, "require", lambda root: working)
    monkeypatch.setattr(cli.check, "check_job", mortal_check_job)
    return cli.main(["check", path.name, "--corner", "typ,slow", "--part", "playback", "-j", "2",
                     "--net", str(CASES / "r60_z30_td3n_c3p2.cir"), "--net", str(CASES / "tline_probe.cir")])


def test_worker_that_dies_once_runs_again_and_the_check_goes_on(monkeypatch, tmp_path, capsys):
    status = check_with_deaths(monkeypatch, tmp_path, {"slow-r60_z30_td3n_c3p2": "once"})
    captured = capsys.readouterr()
    assert status == 0, captured.err
    assert re.findall(r"Verdict for sg13g2_IOPadOut4mA at (\w+): (\w+)", captured.out) == [("typ", "pass"), ("slow", "pass")]
    lines = captured.err.strip().splitlines()
    assert lines == ["iscorr: the worker of sg13g2_IOPadOut4mA at slow, playback on r60_z30_td3n_c3p2 died with exit code 3, "
                     "so the job runs again in a fresh worker"]
    assert runs_of(tmp_path, "slow-r60_z30_td3n_c3p2") == 2


def test_worker_that_dies_every_time_fails_its_corner_only(monkeypatch, tmp_path, capsys):
    status = check_with_deaths(monkeypatch, tmp_path, {"slow-r60_z30_td3n_c3p2": "always"})
    captured = capsys.readouterr()
    assert status == 2
    assert re.findall(r"Verdict for sg13g2_IOPadOut4mA at (\w+): (\w+)", captured.out) == [("typ", "pass")]
    assert captured.err.strip().splitlines()[-1] == ("iscorr: sg13g2_IOPadOut4mA at slow, playback on r60_z30_td3n_c3p2: the worker "
                                                     "died twice, the second time with signal SIGKILL")
    assert runs_of(tmp_path, "slow-r60_z30_td3n_c3p2") == 2


def test_job_running_beside_a_dead_worker_keeps_its_result(monkeypatch, tmp_path, capsys):
    monkeypatch.chdir(tmp_path)
    arguments = [("b", "dies once a and c run"), ("a", "waits for b"), ("c", "sound")]
    outcomes = cli.gather_jobs(mortal_job, arguments, 3, lambda label, plan: f"job {label}")
    assert outcomes == ["b after 2 runs", "a after 1 runs", "c after 1 runs"]
    assert capsys.readouterr().err.splitlines() == ["iscorr: the worker of job b died with exit code 3, so the job runs again in a fresh worker"]


def test_jobs_queued_behind_a_dead_worker_run_once(monkeypatch, tmp_path, capsys):
    monkeypatch.chdir(tmp_path)
    outcomes = cli.run_jobs(mortal_job, [("a", "once"), ("b", "sound"), ("c", "sound")], 1, lambda label, plan: f"job {label}")
    assert outcomes == ["a after 2 runs", "b after 1 runs", "c after 1 runs"]
    assert capsys.readouterr().err.splitlines() == ["iscorr: the worker of job a died with exit code 3, so the job runs again in a fresh worker"]


def test_second_death_is_the_failure_of_its_job_alone(monkeypatch, tmp_path):
    monkeypatch.chdir(tmp_path)
    outcomes = cli.gather_jobs(mortal_job, [("a", "sound"), ("b", "always")], 1, lambda label, plan: f"job {label}")
    assert outcomes[0] == "a after 1 runs"
    assert isinstance(outcomes[1], cli.LostJob)
    assert str(outcomes[1]) == "job b: the worker died twice, the second time with exit code 5"


def test_extract_ends_in_one_line_when_a_worker_dies_twice(monkeypatch, tmp_path, capsys):
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(cli.netlist, "ensure", lambda root: None)
    monkeypatch.setattr(cli.extract, "extract_job", mortal_extract_job)
    status = cli.main(["extract", "--pad", "sg13g2_IOPadOut4mA", "--corner", "typ,slow,fast", "-j", "1"])
    assert status == 2
    lines = capsys.readouterr().err.strip().splitlines()
    assert lines[:-1] == [f"iscorr: the worker of sg13g2_IOPadOut4mA at {corner} died with exit code 5, so the job runs again in a fresh worker"
                          for corner in ("typ", "slow", "fast")]
    assert lines[-1] == "iscorr: sg13g2_IOPadOut4mA at typ: the worker died twice, the second time with exit code 5"
    assert not (tmp_path / "build" / "ibis").exists()
