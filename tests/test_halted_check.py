import contextlib
import io
import os
import re
import shutil
import subprocess
import threading
from pathlib import Path

import pytest

from iscorr import checkpoint, cli, kit, pending
from iscorr.spice import SimulationError
from test_cli import CASES, gather_here, kit_pad_file
from test_run_point import COLUMN, HALT, SOLVED, Bench
from test_spice import in_child


# the words of a run whose operating point passed the bound of step calls, as the session gives them
STALL = ("fakepad at typ, deck playback_transistor.sp: halted after 1001 calls of the step callback before the first point, past "
         "the bound of 1000 calls without a point")
MESSAGES = {"ceiling": HALT, "step calls": STALL}


class HaltingBench(Bench):
    """Halts the transistor deck at every step, with the message of a run past its ceiling unless told otherwise."""

    message = HALT

    def run(self, name, analysis, vectors, detail="", **values):
        if name == "playback_transistor.sp":
            raise SimulationError(self.message)
        return super().run(name, analysis, vectors, detail, **values)


def halting_job(pad, ports, corner_name, model, task, given, root="."):
    part, path = task
    bench = HaltingBench()
    bench.pad, bench.corner = pad, kit.corner(corner_name)
    heading = {"pad": pad, "corner": corner_name, "column": bench.corner.column, "pairing": "[C Comp Corner]", "method": "stand-in"}
    return heading | {"point": checkpoint.run_point(bench, COLUMN, SOLVED, path, checkpoint.events_for, 0.1e-9)}


def check_in_process(monkeypatch, folder):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    working = folder / "build" / "netlist" / "sg13g2_io.spi"
    working.parent.mkdir(parents=True, exist_ok=True)
    working.write_text("* stand-in for the working netlist\n")
    monkeypatch.setattr(cli.netlist, "require", lambda root: working)
    monkeypatch.setattr(cli, "gather_jobs", gather_here)
    monkeypatch.setattr(cli.check, "check_job", halting_job)


@pytest.mark.parametrize("halt", MESSAGES)
def test_halted_transistor_deck_fails_the_check(monkeypatch, tmp_path, capsys, halt):
    monkeypatch.setattr(HaltingBench, "message", MESSAGES[halt])
    halted = re.escape(MESSAGES[halt][MESSAGES[halt].index("halted after"):])
    monkeypatch.chdir(tmp_path)
    check_in_process(monkeypatch, tmp_path)
    path = kit_pad_file(tmp_path)
    status = cli.main(["check", path.name, "--corner", "typ", "--part", "playback", "--net", str(CASES / "lumped_load.cir")])
    assert status == 2
    assert re.fullmatch(r"iscorr: sg13g2_IOPadOut4mA at typ on lumped_load: the transistor waveform cannot be simulated at 4 steps: "
                        rf"(at \S+ ps it is {halted}; ){{3}}at \S+ ps it is {halted}\n", capsys.readouterr().err)


@pytest.mark.parametrize("halt", MESSAGES)
def test_halted_transistor_deck_fails_the_audit_with_the_check_message(monkeypatch, tmp_path, capsys, halt):
    monkeypatch.setattr(HaltingBench, "message", MESSAGES[halt])
    halted = re.escape(MESSAGES[halt][MESSAGES[halt].index("halted after"):])
    monkeypatch.chdir(tmp_path)
    check_in_process(monkeypatch, tmp_path)
    folder = tmp_path / "build" / "ibis"
    folder.mkdir(parents=True)
    for pad in kit.BUILT:
        kit_pad_file(tmp_path).rename(folder / kit.file_name(pad))
        text = (folder / kit.file_name(pad)).read_text()
        text = text.replace("sg13g2_IOPadOut4mA", pad).replace("handwritten.ibs", kit.file_name(pad))
        (folder / kit.file_name(pad)).write_text(text)
    listing = tmp_path / "pending"
    listing.write_text("iscorr-plan:commands:export   export is not built yet\n")

    one_at_a_time = threading.Lock()

    def run(arguments, **options):
        # The check that pending runs as a subprocess runs here with its output caught. Pending runs the checks of
        # both files at once, and the redirection holds for the whole process, so the stand-in takes them in turn.
        out, err = io.StringIO(), io.StringIO()
        with one_at_a_time, contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
            status = cli.main(arguments[3:])
        return subprocess.CompletedProcess(arguments, status, out.getvalue(), err.getvalue())

    monkeypatch.setattr(pending.subprocess, "run", run)
    assert pending.main([str(listing)]) == 1
    err = capsys.readouterr().err
    first = kit.BUILT[0]
    assert re.search(rf"^pending: the check of build/ibis/{re.escape(kit.file_name(first))} at typ, slow, fast failed: iscorr: "
                     rf"{first} at \w+ on \S+: the transistor waveform cannot be simulated at 4 steps: at \S+ ps it is {halted};",
                     err, re.MULTILINE), err


# A node whose current flips sign at 0.5 V, against 30 ohm to ground, has no DC solution, so every analysis of a deck
# that holds it stalls in ngspice's transient operating point until the bound of step calls ends it.
STALLING = "rstall stall 0 30\nbstall stall 0 i = v(stall) > 0.5 ? 1 : -1\ncstall stall 0 1f\n"


def stalling_decks(folder, name):
    """A copy of the deck templates with the stalling node added to the named one."""
    decks = Path(folder) / "decks"
    shutil.copytree(kit.ROOT / "decks", decks)
    text = (decks / name).read_text()
    (decks / name).write_text(text.replace("\n.end", "\n" + STALLING + ".end"))
    return decks


def check_with_a_stalling_model_deck(folder):
    """iscorr check of one network at typ, its one job run in this process, with the model deck stalling."""
    from iscorr import testbench

    os.chdir(folder)
    os.environ.pop("SIGNOFF_CORNER", None)
    testbench.DECKS = stalling_decks(folder, "playback_model.sp")
    cli.gather_jobs = gather_here
    path = kit_pad_file(Path(folder))
    out = io.StringIO()
    with contextlib.redirect_stdout(out):
        status = cli.main(["check", path.name, "--net", str(CASES / "lumped_load.cir"), "--corner", "typ", "--part", "playback",
                           "-j", "1"])
    return status, out.getvalue()


def test_model_deck_whose_operating_point_never_ends_is_the_model_miss(tmp_path):
    status, out = in_child(check_with_a_stalling_model_deck, str(tmp_path), timeout=600)
    assert status == 1
    assert "Verdict for sg13g2_IOPadOut4mA at typ: miss" in out
    line = next(line for line in out.splitlines() if "the model cannot be measured" in line)
    assert line.count("the model deck is halted after 1001 calls of the step callback before the first point, past the bound "
                      "of 1000 calls without a point") == 4


def extract_with_a_stalling_vt_deck(folder):
    """iscorr extract with the I-V sweeps left out and the corner jobs run in this process, with the V-t deck stalling."""
    from iscorr import testbench

    os.chdir(folder)
    testbench.DECKS = stalling_decks(folder, "vt.sp")
    testbench.Bench.iv_refined = lambda self: {}
    cli.run_jobs = lambda function, arguments, jobs, name: [function(*each) for each in arguments]
    err = io.StringIO()
    with contextlib.redirect_stderr(err):
        status = cli.main(["extract", "--pad", "sg13g2_IOPadOut4mA", "-o", str(Path(folder) / "ibis"), "-j", "1"])
    return status, err.getvalue()


def test_extraction_whose_operating_point_never_ends_fails_with_the_reason(tmp_path):
    status, err = in_child(extract_with_a_stalling_vt_deck, str(tmp_path), timeout=600)
    assert status == 2
    assert err == ("iscorr: sg13g2_IOPadOut4mA at typ, deck vt.sp rising into 0 V: halted after 1001 calls of the step callback "
                   "before the first point, past the bound of 1000 calls without a point\n")
    assert not (tmp_path / "ibis").exists()
