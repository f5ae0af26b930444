import contextlib
import io
import re
import subprocess
import threading

from iscorr import checkpoint, cli, kit, pending
from iscorr.spice import SimulationError
from test_cli import CASES, gather_here, kit_pad_file
from test_run_point import COLUMN, HALT, SOLVED, Bench

HALTED = re.escape(HALT[HALT.index("halted after"):])


class HaltingBench(Bench):
    """Halts the transistor deck at its ceiling at every step."""

    def run(self, name, analysis, vectors, detail="", **values):
        if name == "playback_transistor.sp":
            raise SimulationError(HALT)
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


def test_halted_transistor_deck_fails_the_check(monkeypatch, tmp_path, capsys):
    monkeypatch.chdir(tmp_path)
    check_in_process(monkeypatch, tmp_path)
    path = kit_pad_file(tmp_path)
    status = cli.main(["check", path.name, "--corner", "typ", "--part", "playback", "--net", str(CASES / "lumped_load.cir")])
    assert status == 2
    assert re.fullmatch(r"iscorr: sg13g2_IOPadOut4mA at typ on lumped_load: the transistor waveform cannot be simulated at 4 steps: "
                        rf"(at \S+ ps it is {HALTED}; ){{3}}at \S+ ps it is {HALTED}\n", capsys.readouterr().err)


def test_halted_transistor_deck_fails_the_audit_with_the_check_message(monkeypatch, tmp_path, capsys):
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
                     rf"{first} at \w+ on \S+: the transistor waveform cannot be simulated at 4 steps: at \S+ ps it is {HALTED};",
                     err, re.MULTILINE), err
