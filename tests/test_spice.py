import json
import math
import multiprocessing
import re
from pathlib import Path

import numpy as np
import pytest

from iscorr import kit, netlist, spice, testbench
from iscorr.spice import Session, SimulationError

PAD = "sg13g2_IOPadOut16mA"
MISSING_CELL = "* deck with a missing cell\nv1 a 0 1\nx1 a 0 nosuch_cell\n.end"
DIVIDER = "* divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.end"


def in_child(function, *arguments, timeout=None):
    """Run a libngspice session in a fresh process: the library keeps global state. A run that a bound should end and
    that does not fails with TimeoutError, and the pool ends the child."""
    with multiprocessing.get_context("spawn").Pool(1) as pool:
        return pool.apply_async(function, arguments).get(timeout)


def simulate(root, deck, commands, vectors, what):
    session = Session(Path(root) / "run", "spice test: ", root)
    return session.simulate(deck, commands, vectors, what=what)


def rising_edge(root, which):
    """A V-t run of the pad at typ with the working netlist or with the kit's own."""
    root = Path(root)
    session = Session(root / "run", "", root)
    if which == "kit":
        cells = kit.io_netlist()
    else:
        cells = root / "sg13g2_io.spi"
        cells.write_text(netlist.render())
    corner = kit.corner("typ")
    name, ports = kit.pad(PAD)
    bench = testbench.Bench(session, name, ports, corner, corner.header(), cells)
    commands = ["alter vfixture dc=0", "alter @vc2p[pulse] = [ 0 1.2 0 1e-10 1e-10 1 2 ]", "tran 1e-11 5e-9 0 1e-11"]
    return bench.run("vt.sp", commands, ["time", "pad"], which, ports=" ".join(ports), edge="1e-10", enable="", r_fixture="50")


def test_ngspice_error_voids_the_run(tmp_path):
    with pytest.raises(SimulationError) as error:
        in_child(simulate, tmp_path, MISSING_CELL, ["op"], ["v(a)"], "deck with a missing cell")
    assert str(error.value).startswith("spice test: deck with a missing cell: ngspice: ")
    assert "unknown subckt" in str(error.value)
    assert not list(tmp_path.rglob("*.npz"))


def test_good_deck_is_stored(tmp_path):
    found = in_child(simulate, tmp_path, DIVIDER, ["op"], ["v(b)"], "divider")
    assert found["v(b)"][0] == pytest.approx(0.5, abs=1e-9)
    assert len(list(tmp_path.rglob("*.npz"))) == 1


def test_nan_is_refused(tmp_path):
    with pytest.raises(SimulationError, match="vector bad holds NaN or inf"):
        in_child(simulate, tmp_path, DIVIDER, ["op", "let bad = v(b) * 1e308 * 10 * 0"], ["bad"], "nan")
    assert not list(tmp_path.rglob("*.npz"))


def test_missing_vector_is_refused(tmp_path):
    with pytest.raises(SimulationError, match="ngspice wrote no vector v\\(nowhere\\)"):
        in_child(simulate, tmp_path, DIVIDER, ["op"], ["v(nowhere)"], "missing vector")


def test_deck_with_a_relative_include_is_refused():
    with pytest.raises(spice.IscorrError, match="decks use absolute paths"):
        spice.expand_deck("* relative\n.include cells.spi\n.end")


def project_copy(root, cells, network):
    """A deck that includes a cell file, which includes a network file in turn, all under root."""
    root.mkdir(parents=True)
    (root / "network.spi").write_text(network)
    (root / "cells.spi").write_text(f"{cells}\n.include network.spi\n")
    return f"* deck\n.include {root / 'cells.spi'}\nx1 a 0 cell\n.end"


def test_key_text_follows_content_not_folder(tmp_path):
    first = project_copy(tmp_path / "one", ".subckt cell a b\nr1 a b 1k\n.ends", "r9 a 0 1")
    second = project_copy(tmp_path / "two" / "deeper", ".subckt cell a b\nr1 a b 1k\n.ends", "r9 a 0 1")
    assert first != second
    assert spice.expand_deck(first) == spice.expand_deck(second)


def test_key_text_changes_with_an_included_file(tmp_path):
    sound = project_copy(tmp_path / "sound", ".subckt cell a b\nr1 a b 1k\n.ends", "r9 a 0 1")
    patched = project_copy(tmp_path / "patched", ".subckt cell a b\nr1 a b 2k\n.ends", "r9 a 0 1")
    nested = project_copy(tmp_path / "nested", ".subckt cell a b\nr1 a b 1k\n.ends", "r9 a 0 2")
    keys = {spice.expand_deck(deck) for deck in (sound, patched, nested)}
    assert len(keys) == 3


def test_missing_nested_include_is_refused(tmp_path):
    deck = project_copy(tmp_path / "copy", ".subckt cell a b\nr1 a b 1k\n.ends", "r9 a 0 1")
    (tmp_path / "copy" / "network.spi").unlink()
    with pytest.raises(spice.IscorrError, match="cells.spi includes network.spi, which does not exist"):
        spice.expand_deck(deck)


# The kit's antenna diode models stop a pad transient in ngspice-45. When this test fails, the kit's models
# converge and the iscorr_ copies in the working netlist can go.
def test_kit_antenna_diodes_still_stop_a_pad_transient(tmp_path):
    with pytest.raises(SimulationError, match="Timestep too small"):
        in_child(rising_edge, tmp_path / "kit", "kit")
    found = in_child(rising_edge, tmp_path / "working", "working")
    assert found["time"][-1] == pytest.approx(5e-9, rel=1e-9, abs=0)
    assert found["pad"][-1] > 0.5


# ceiling of an analysis

RC = "* rc\nv1 a 0 pulse(0 1 1n 1n 1n 5n 10n)\nr1 a b 1k\nc1 b 0 1p\n.end"
RC_RUN = "tran 1e-11 20e-9 0 1e-10"
# A short lossless line between two mismatched ends rings, and each reflection sets breakpoints of its own: the run
# needs thousands of times stop / step.
RINGING_LINE = "* ringing line\nv1 a 0 pulse(0 1 0 10p 10p 1n 2n)\nr1 a b 10\nt1 b 0 c 0 z0=50 td=10p\nr2 c 0 1k\n.end"
LINE_RUN = "tran 1e-11 2e-9 0 1e-10"


@pytest.mark.parametrize("line, points, unit", [
    ("tran 1e-11 20e-9 0 1e-10", 200, "stop / step"),
    ("tran 1e-12 5.2e-08 0 1e-11 uic", 5200, "stop / step"),
    ("tran 0.1n 10n", 100, "stop / step"),
    ("tran 1n 10n", 50, "stop / step"),
    ("dc vpad -3.6000 7.2000 0.005", 2161, "sweep points"),
    ("dc v1 0 1 0.5 v2 0 2 1", 9, "sweep points"),
    ("ac lin 1 10e6 10e6", 1, "sweep points"),
    ("ac dec 10 1e3 1e6", 31, "sweep points"),
    ("ac oct 3 1e3 1.1e6", 31, "sweep points"),
    ("op", 1, "point"),
])
def test_points_asked_for_by_an_analysis(line, points, unit):
    asked, found = spice.nominal(line)
    assert asked == pytest.approx(points, rel=1e-12, abs=0)
    assert found == unit
    assert spice.ceiling(line) == (math.ceil(spice.FACTOR * points), asked, unit)


def test_command_without_an_analysis_has_no_ceiling():
    assert spice.nominal("alter vfixture dc=0") is None
    assert spice.ceiling("destroy tran1") is None


@pytest.mark.parametrize("line, problem", [
    ("tran 1e-11", "needs a step and a stop time"),
    ("tran 1e-11 fast", "cannot read fast"),
    ("tran 1e-11 0", "no positive stop time and step"),
    ("dc v1 0 1", "a source, start, stop and step"),
    ("dc v1 0 1 0", "does not reach its stop"),
    ("dc v1 1 0 0.1", "does not reach its stop"),
    ("ac lin 0 1e6 1e7", "no frequencies to sweep"),
    ("ac log 10 1e6 1e7", "lin, dec or oct"),
    ("run", "no ceiling"),
    ("noise v(out) vin dec 10 1 1e6", "no ceiling"),
])
def test_garbled_or_unbounded_analysis_is_refused(line, problem):
    with pytest.raises(spice.IscorrError, match=re.escape(problem)):
        spice.ceiling(line)


def around_the_ceiling(root):
    """The RC deck without a bound, then at a ceiling of its own count and of one less. Each run has a title of its
    own, so that no run is answered from the cache of another."""
    session = Session(Path(root) / "run", "spice test: ", root)
    asked = spice.nominal(RC_RUN)[0]
    spice.FACTOR = 1e6
    free = session.simulate(RC, [RC_RUN], ["time", "v(b)"], what="free")
    points = len(free["time"])
    found = {"points": points, "free": free}
    for name, ceiling in (("at", points), ("past", points - 1)):
        spice.FACTOR = (ceiling - 0.5) / asked
        try:
            found[name] = session.simulate(RC.replace("* rc", f"* rc {name}"), [RC_RUN], ["time", "v(b)"], what=name)
        except SimulationError as error:
            found[name] = str(error)
    return found


def test_run_at_its_ceiling_gives_its_vectors_and_one_point_past_is_halted(tmp_path):
    found = in_child(around_the_ceiling, tmp_path)
    points = found["points"]
    assert 200 < points < 400
    assert np.array_equal(found["at"]["time"], found["free"]["time"])
    assert np.array_equal(found["at"]["v(b)"], found["free"]["v(b)"])
    assert re.fullmatch(rf"spice test: past: halted after {points} accepted time points at t = 2e-08 s, past the ceiling of "
                        rf"{points - 1} \([0-9.]+ x stop / step, with stop / step = 200\)", found["past"]), found["past"]
    assert len(list(tmp_path.rglob("*.npz"))) == 2


def halted_then_good(root):
    """A ringing line halted at the product's ceiling, then the RC deck; a sweep of the RC deck and one of the
    divider halted half way, then a transient and an operating point of the same decks."""
    session = Session(Path(root) / "run", "", root)
    found = {}
    try:
        session.simulate(RINGING_LINE, [LINE_RUN], ["time", "v(c)"], what="ringing line")
    except SimulationError as error:
        found["line"] = str(error)
    found["rc"] = session.simulate(RC, [RC_RUN], ["time", "v(b)"], what="rc")
    factor = spice.FACTOR
    for name, deck, after, vectors in (("rc", RC, RC_RUN, ["time", "v(b)", "v(a)"]), ("divider", DIVIDER, "op", ["v(a)", "v(b)"])):
        spice.FACTOR = 0.5
        try:
            session.simulate(deck, ["dc v1 0 1 0.001"], ["v(b)"], what=f"{name} sweep")
        except SimulationError as error:
            found[f"{name} sweep"] = str(error)
        spice.FACTOR = factor
        found[f"{name} after"] = session.simulate(deck, [after], vectors, what=f"{name} after its sweep")
    found["log"] = session.log()
    return found


def fresh_rc(root):
    return Session(Path(root) / "run", "", root).simulate(RC, [RC_RUN], ["time", "v(b)", "v(a)"], what="fresh")


def test_halted_run_is_followed_by_a_good_one_in_the_same_session(tmp_path):
    found = in_child(halted_then_good, tmp_path / "halting")
    fresh = in_child(fresh_rc, tmp_path / "fresh")
    ceiling = math.ceil(spice.FACTOR * 20)
    match = re.fullmatch(rf"ringing line: halted after (\d+) accepted time points at t = (\S+) s, past the ceiling of {ceiling} "
                         rf"\({spice.FACTOR:g} x stop / step, with stop / step = 20\)", found["line"])
    assert match, found["line"]
    assert int(match[1]) > ceiling and float(match[2]) < 2e-9
    for name in ("rc", "divider"):
        assert re.fullmatch(rf"{name} sweep: halted after (\d+) points, past the ceiling of 501 \(0.5 x sweep points, with sweep "
                            rf"points = 1001\)", found[f"{name} sweep"]), found[f"{name} sweep"]
    assert found["rc"]["time"][-1] == pytest.approx(20e-9, rel=1e-9, abs=0)
    # a halted sweep leaves v1 at its last value unless the circuit is loaded afresh
    for name in ("time", "v(b)", "v(a)"):
        assert np.array_equal(found["rc after"][name], fresh[name]), name
    assert found["divider after"]["v(a)"][0] == pytest.approx(1.0, rel=1e-9, abs=0)
    assert found["divider after"]["v(b)"][0] == pytest.approx(0.5, rel=1e-9, abs=0)
    assert "dc value used for op" not in found["log"]
    assert len(list((tmp_path / "halting").rglob("*.npz"))) == 3


# A current of 10 mA that flips at 0.7 V leaves the far end of the line without a solution while the line's open-circuit
# voltage there lies between 0.1 V and 1.3 V. At a maximum step of 0.1 ns the run stops with 'Timestep too small', and
# at 0.09 ns it steps over the gap.
STOPPING_LINE = ("* stopping line\nv1 a 0 pulse(0 2.4 1n 0.1n 0.1n 5n 10n)\nr1 a b 60\nt1 b 0 c 0 z0=60 td=0.2n\n"
                 "b1 c 0 i = v(c) > 0.7 ? 10m : -10m\n.end")
STOPPING_RUN = "tran 1p 10n 0 0.1n"
NUDGED_RUN = "tran 0.9p 10n 0 0.09n"


def stopped_then_nudged(root):
    """The line deck that stops, then its retry at 0.9 times the step, with the decks that ngspice read for each."""
    session = Session(Path(root) / "run", "", root)
    circuit, loads = Session._lib.ngSpice_Circ, []

    def counted(array):
        loads.append(array[0].decode())
        return circuit(array)

    Session._lib.ngSpice_Circ = counted
    found = {}
    try:
        session.simulate(STOPPING_LINE, [STOPPING_RUN], ["time", "v(c)"], what="stopping")
    except SimulationError as error:
        found["stop"] = str(error)
    found["loads before"], found["loaded"] = list(loads), session.loaded
    found["retry"] = session.simulate(STOPPING_LINE, [NUDGED_RUN], ["time", "v(c)"], what="retry")
    found["loads"] = loads
    return found


def nudged_alone(root):
    return Session(Path(root) / "run", "", root).simulate(STOPPING_LINE, [NUDGED_RUN], ["time", "v(c)"], what="alone")


def test_retry_after_a_stop_loads_the_line_deck_again(tmp_path):
    found = in_child(stopped_then_nudged, tmp_path / "session")
    assert re.fullmatch(r"stopping: ngspice: doAnalyses: TRAN:  Timestep too small; .*", found["stop"]), found["stop"]
    assert spice.stop_reason(SimulationError(found["stop"])) == "stops with 'Timestep too small'"
    assert found["loads before"] == ["* stopping line"]
    assert found["loaded"] is None
    assert found["loads"] == ["* stopping line", "* stopping line"]
    alone = in_child(nudged_alone, tmp_path / "alone")
    assert found["retry"]["time"][-1] == pytest.approx(10e-9, rel=1e-9, abs=0)
    for name in ("time", "v(c)"):
        assert np.array_equal(found["retry"][name], alone[name]), name
    assert len(list((tmp_path / "session").rglob("*.npz"))) == 1


def sweep_counts(root):
    session = Session(Path(root) / "run", "", root)
    session.simulate(RC, ["dc v1 0 1 0.1"], ["v(b)"], what="dc")
    session.simulate(RC.replace("pulse(0 1 1n 1n 1n 5n 10n)", "dc 0 ac 1"), ["ac dec 10 1e3 1e6"], ["v(b)"], what="ac")
    return [line for line in session.lines if line.startswith("iscorr: ")]


def test_a_sweep_gives_exactly_the_points_it_asks_for(tmp_path):
    lines = in_child(sweep_counts, tmp_path)
    calls = "0 step calls before the first point and at most 0 between points"
    assert lines == [f"iscorr: dc: dc v1 0 1 0.1: 11 points, 1 x sweep points, ceiling {math.ceil(spice.FACTOR * 11)}, {calls}",
                     f"iscorr: ac: ac dec 10 1e3 1e6: 31 points, 1 x sweep points, ceiling {math.ceil(spice.FACTOR * 31)}, {calls}"]


# bound on the step callback calls without a point

# The flipping current has no DC solution, so gmin and source stepping fail and ngspice's transient operating point
# runs on, calling the step callback while the analysis has no point.
OPERATING_POINT_STALL = ("* operating point stall\nv1 a 0 pulse(0 1.2 1n 0.1n 0.1n 10n 20n) dc 0 ac 1\nr1 a b 30\n"
                         "t1 b 0 d 0 z0=60 td=0.2n\nc1 d 0 3p\nb1 d 0 i = v(d) > 0.5 ? 1 : -1\nc2 d 0 1f\n.end")
# The same current at 10 mA and 0.7 V has a solution up to a source of 0.1 V, so the third point of the sweep stalls.
SWEEP_STALL = ("* sweep stall\nv1 a 0 dc 0\nr1 a b 60\nt1 b 0 d 0 z0=60 td=0.2n\nc1 d 0 3p\n"
               "b1 d 0 i = v(d) > 0.7 ? 10m : -10m\nc2 d 0 1f\n.end")


def stalled(root):
    """Each analysis of the stalling decks, then the RC deck in the same session."""
    session = Session(Path(root) / "run", "", root)
    found = {}
    for deck, line in ((OPERATING_POINT_STALL, "tran 0.01n 30n 0 0.05n"), (OPERATING_POINT_STALL, "op"),
                       (OPERATING_POINT_STALL, "ac dec 10 1e3 1e6"), (SWEEP_STALL, "dc v1 0 2.4 0.1")):
        start = len(session.lines)
        try:
            session.simulate(deck, [line], ["v(d)"], what=line)
            found[line] = "ran"
        except SimulationError as error:
            found[line] = (str(error), spice.stop_reason(error), session.analyses[-1], "\n".join(session.lines[start:]))
    found["rc"] = session.simulate(RC, [RC_RUN], ["time", "v(b)", "v(a)"], what="rc")
    return found


def test_operating_point_without_end_is_halted_by_its_step_calls(tmp_path):
    found = in_child(stalled, tmp_path / "stalled", timeout=600)
    bound = spice.STEP_CALLS
    past = f"past the bound of {bound} calls without a point"
    for line in ("tran 0.01n 30n 0 0.05n", "op", "ac dec 10 1e3 1e6"):
        message, reason, record, log = found[line]
        assert message == f"{line}: halted after {bound + 1} calls of the step callback before the first point, {past}"
        assert reason == "is " + message[message.index("halted after"):]
        assert record["points"] == 0 and record["calls_before_first_point"] > bound
        assert record["wall"] < 60
        assert "Transient op started" in log
    message, reason, record, log = found["dc v1 0 2.4 0.1"]
    assert message == f"dc v1 0 2.4 0.1: halted after {bound + 1} calls of the step callback since point 2, {past}"
    assert record["points"] == 2 and record["calls_before_first_point"] == 0 and record["most_calls_between_points"] > bound
    # a halt inside the transient operating point leaves the session sound
    fresh = in_child(fresh_rc, tmp_path / "fresh")
    for name in ("time", "v(b)", "v(a)"):
        assert np.array_equal(found["rc"][name], fresh[name]), name
    assert len(list((tmp_path / "stalled").rglob("*.npz"))) == 1


def around_the_step_calls(root):
    """The RC deck without a bound on its step calls, then at a bound of its own greatest count and of one less."""
    session = Session(Path(root) / "run", "spice test: ", root)
    spice.STEP_CALLS = math.inf
    free = session.simulate(RC, [RC_RUN], ["time", "v(b)"], what="free")
    calls = session.analyses[-1]["most_calls_between_points"]
    found = {"calls": calls, "free": free}
    for name, bound in (("at", calls), ("past", calls - 1)):
        spice.STEP_CALLS = bound
        try:
            found[name] = session.simulate(RC.replace("* rc", f"* rc {name}"), [RC_RUN], ["time", "v(b)"], what=name)
        except SimulationError as error:
            found[name] = str(error)
    return found


def test_run_at_its_step_calls_gives_its_vectors_and_one_call_past_is_halted(tmp_path):
    found = in_child(around_the_step_calls, tmp_path)
    calls = found["calls"]
    assert calls >= 2
    assert np.array_equal(found["at"]["time"], found["free"]["time"])
    assert np.array_equal(found["at"]["v(b)"], found["free"]["v(b)"])
    assert re.fullmatch(rf"spice test: past: halted after {calls} calls of the step callback since point \d+ at t = \S+ s, past the "
                        rf"bound of {calls - 1} calls without a point", found["past"]), found["past"]
    assert len(list(tmp_path.rglob("*.npz"))) == 2


def extract_past_its_ceiling(root):
    """iscorr extract with a ceiling of once stop / step, which the first V-t run of typ passes, the I-V sweeps left
    out and the corner jobs run in this process; then the driver-off ramp in the same session."""
    import contextlib
    import io
    import os

    from iscorr import cli

    os.chdir(root)
    spice.FACTOR = 1
    sessions = []
    opened = testbench.session_for

    def session_for(*arguments, **options):
        found = opened(*arguments, **options)
        sessions.append(found[0])
        return found

    testbench.session_for = session_for
    testbench.Bench.iv_refined = lambda self: {}
    cli.run_jobs = lambda function, arguments, jobs, name: [function(*each) for each in arguments]
    stderr = io.StringIO()
    with contextlib.redirect_stderr(stderr):
        status = cli.main(["extract", "--pad", PAD, "--corner", "typ,slow,fast", "-o", str(Path(root) / "ibis"), "-j", "1"])
    corner = kit.corner("typ")
    name, ports = kit.pad(PAD)
    bench = testbench.Bench(sessions[0], name, ports, corner, corner.header(), netlist.path(root))
    try:
        bench.ccomp_ramp()
        ramp = "the ramp ran"
    except SimulationError as error:
        ramp = str(error)
    return status, stderr.getvalue(), ramp


def test_extraction_fails_with_the_reason_of_a_halted_run(tmp_path):
    status, stderr, ramp = in_child(extract_past_its_ceiling, tmp_path)
    assert status == 2
    assert re.fullmatch(rf"iscorr: {PAD} at typ, deck vt.sp rising into 0 V: halted after \d+ accepted time points at t = \S+ s, "
                        r"past the ceiling of 2000 \(1 x stop / step, with stop / step = 2000\)\n", stderr), stderr
    assert re.fullmatch(rf"{PAD} at typ, deck ccomp_ramp.sp ramp: halted after \d+ accepted time points at t = \S+ s, "
                        r"past the ceiling of 1150 \(1 x stop / step, with stop / step = 1150\)", ramp), ramp
    assert not list(tmp_path.rglob("*.npz"))
    assert not (tmp_path / "ibis").exists()

    # the halted run is kept in the analyses file of its corner, with the seconds that ngspice spent on it
    analyses = json.loads((tmp_path / "build" / "runs" / PAD / "typ" / "analyses.json").read_text())
    assert [record["what"] for record in analyses] == [f"{PAD} at typ, deck vt.sp rising into 0 V"]
    assert analyses[0]["points"] > 2000
    assert analyses[0]["seconds"] > 0


NO_SOLUTION = "* no operating point\nr1 a 0 1meg\nb1 a 0 i = 1 + v(a) * v(a) + v(b)\nv1 b 0 0\n.end"


def without_a_solution(root):
    session = Session(Path(root) / "run", "", root)
    found = {}
    for line in ("op", "dc v1 0 1 0.1"):
        try:
            session.simulate(NO_SOLUTION, [line], ["v(a)"], what=line)
        except SimulationError as error:
            found[line] = str(error)
    return found, session.log()


# ngspice bounds the iterations of each operating point and sweep point by count (itl1, itl2, then gmin and source
# stepping), so a point without a solution ends with an error instead of running on.
def test_operating_point_without_a_solution_ends_with_an_error(tmp_path):
    found, log = in_child(without_a_solution, tmp_path)
    assert found == {"op": "op: ngspice: Warning: Dynamic gmin stepping failed",
                     "dc v1 0 1 0.1": "dc v1 0 1 0.1: ngspice: Warning: Dynamic gmin stepping failed"}
    assert "source stepping failed" in log
    assert not list(tmp_path.rglob("*.npz"))


# a session whose thread cannot be halted

class Unhalted:
    """The library, except that its background thread always reports that it is still running."""

    def __init__(self, library):
        self.library = library

    def __getattr__(self, name):
        return getattr(self.library, name)

    def ngSpice_running(self):
        return True


def refused(error):
    return type(error).__name__, str(error), isinstance(error, SimulationError), spice.stop_reason(error)


def halt_that_fails(root):
    """The ringing line past its ceiling with a halt that does not take, then the RC deck in the same session."""
    session = Session(Path(root) / "run", "", root)
    Session._lib = Unhalted(Session._lib)
    found = {}
    for name, deck, line, vector in (("line", RINGING_LINE, LINE_RUN, "v(c)"), ("rc", RC, RC_RUN, "v(b)")):
        try:
            session.simulate(deck, [line], ["time", vector], what=name)
        except spice.IscorrError as error:
            found[name] = refused(error)
    return found


def marked_stuck(root):
    session = Session(Path(root) / "run", "", root)
    session.stuck = f"'{LINE_RUN}' could not be halted after 1004 points"
    try:
        session.simulate(RC, [RC_RUN], ["time", "v(b)"], what="rc")
    except spice.IscorrError as error:
        return refused(error)


def test_stuck_session_refuses_the_next_analysis_and_is_no_stop(tmp_path):
    name, message, simulation, reason = in_child(marked_stuck, tmp_path)
    assert message == f"rc: the session cannot run '{RC_RUN}': '{LINE_RUN}' could not be halted after 1004 points"
    assert (name, simulation, reason) == ("StuckSessionError", False, None)
    assert spice.stop_reason(spice.StuckSessionError(message)) is None
    assert not list(tmp_path.rglob("*.npz"))


def test_halt_that_does_not_take_leaves_the_session_stuck(tmp_path):
    found = in_child(halt_that_fails, tmp_path)
    ceiling = math.ceil(spice.FACTOR * 20)
    name, message, simulation, reason = found["line"]
    assert re.fullmatch(rf"line: '{LINE_RUN}' could not be halted after (\d+) points", message), message
    assert int(re.search(r"after (\d+)", message)[1]) > ceiling
    assert (name, simulation, reason) == ("StuckSessionError", False, None)
    name, message, simulation, reason = found["rc"]
    assert message.startswith(f"rc: the session cannot run '{RC_RUN}': '{LINE_RUN}' could not be halted after ")
    assert (name, simulation, reason) == ("StuckSessionError", False, None)
    assert not list(tmp_path.rglob("*.npz"))
