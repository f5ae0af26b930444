import multiprocessing
from pathlib import Path

import numpy as np
import pytest

from iscorr import IscorrError, cache
from iscorr import spice
from iscorr.spice import Profile, Session

NS = 1e-9
PS = 1e-12
RC = "* rc\nv1 a 0 pulse(0 1 1n 50p 50p 20n 40n)\nr1 a b 1k\nc1 b 0 2p\n.end"
LINE = ("* line\nv1 a 0 pulse(0 1 1n 50p 50p 20n 40n)\nr1 a b 60\nt1 b 0 c 0 z0=30 td=3n\nc1 c 0 3.2p\n.end")


def in_child(function, *arguments):
    with multiprocessing.get_context("spawn").Pool(1) as pool:
        return pool.apply(function, arguments)


# step limit

PROFILE = Profile(10 * PS, 1 * NS, [(5 * NS, 8 * NS), (1 * NS, 2 * NS)])


@pytest.mark.parametrize("now, delta, expected", [
    (0.0, 0.5 * NS, 0.5 * NS),
    (0.0, 1.5 * NS, 1 * NS),
    (0.995 * NS, 1 * NS, 10 * PS),
    (1.5 * NS, 1 * NS, 10 * PS),
    (1.5 * NS, 4 * PS, 4 * PS),
    (2 * NS, 1 * NS, 1 * NS),
    (3 * NS, 1 * NS, 1 * NS),
    (4.5 * NS, 1 * NS, 0.5 * NS),
    (7.999 * NS, 1 * NS, 10 * PS),
    (8 * NS, 1 * NS, 1 * NS),
    (9 * NS, 3 * NS, 3 * NS),
])
def test_step_is_fine_inside_a_span_and_lands_on_its_start(now, delta, expected):
    assert PROFILE.limit(now, delta) == pytest.approx(expected, rel=1e-12, abs=0)


def test_spans_are_sorted_and_overlapping_ones_merged():
    profile = Profile(1 * PS, 1 * NS, [(4 * NS, 6 * NS), (1 * NS, 3 * NS), (2 * NS, 5 * NS)])
    assert profile.spans == [(1 * NS, 6 * NS)]


def test_points_asked_for_by_a_profile():
    # 1 ns and 3 ns of span at 10 ps, 6 ns elsewhere at 1 ns, up to a stop of 10 ns
    assert PROFILE.points(10 * NS) == pytest.approx(100 + 300 + 6, rel=1e-12, abs=0)
    # a stop inside the second span counts only the part of it before the stop
    assert PROFILE.points(6 * NS) == pytest.approx(100 + 100 + 4, rel=1e-12, abs=0)


@pytest.mark.parametrize("fine, coarse, spans", [(0.0, 1 * NS, []), (-1 * PS, 1 * NS, []), (2 * NS, 1 * NS, []),
                                                 (1 * PS, 1 * NS, [(3 * NS, 3 * NS)]), (1 * PS, 1 * NS, [(3 * NS, 2 * NS)])])
def test_garbled_profile_is_refused(fine, coarse, spans):
    with pytest.raises(IscorrError, match="step profile"):
        Profile(fine, coarse, spans)


def test_profile_text_names_every_span():
    assert PROFILE.text() == "fine 1e-11 coarse 1e-09 spans 1e-09:2e-09 5e-09:8e-09"


# runs with a profile

def profiled(root, deck, line, profile):
    session = Session(Path(root) / "run", "profile test: ", root)
    found = session.simulate(deck, [line], ["time", "v(b)"], what="profiled", profile=profile)
    plain = session.simulate(deck.replace("* ", "* plain ", 1), [line], ["time", "v(b)"], what="plain")
    return found["time"], plain["time"], session.analyses


def test_run_keeps_the_fine_step_inside_each_span_and_ends_at_its_stop(tmp_path):
    profile = Profile(5 * PS, 0.5 * NS, [(1 * NS, 4 * NS), (21 * NS, 24 * NS)])
    t, plain, analyses = in_child(profiled, tmp_path, RC, "tran 0.5p 40n 0 0.5n", profile)
    steps = np.diff(t)
    for start, stop in profile.spans:
        inside = (t[:-1] >= start) & (t[1:] <= stop)
        assert steps[inside].max() <= 5 * PS * (1 + 1e-9)
        assert inside.sum() >= (stop - start) / (5 * PS) * 0.99
    assert steps.max() > 0.4 * NS
    assert t[-1] == pytest.approx(40 * NS, rel=1e-12, abs=0)
    assert len(t) < len(plain) + 3000 and len(t) > 1200
    assert [record["points"] for record in analyses] == [len(t), len(plain)]
    assert all(record["seconds"] >= 0 for record in analyses)


def test_analysis_after_a_profiled_one_runs_unlimited(tmp_path):
    profile = Profile(1 * PS, 0.5 * NS, [(0.0, 40 * NS)])
    _, plain, _ = in_child(profiled, tmp_path, RC, "tran 0.5p 40n 0 0.5n", profile)
    assert np.diff(plain).max() > 0.4 * NS


def test_profile_is_part_of_the_cache_key(tmp_path):
    first = in_child(profiled, tmp_path, RC, "tran 0.5p 40n 0 0.5n", Profile(5 * PS, 0.5 * NS, [(1 * NS, 4 * NS)]))
    other = in_child(profiled, tmp_path, RC, "tran 0.5p 40n 0 0.5n", Profile(5 * PS, 0.5 * NS, [(1 * NS, 6 * NS)]))
    assert len(other[0]) > len(first[0])
    assert not other[2][0].get("cached")
    again = in_child(profiled, tmp_path, RC, "tran 0.5p 40n 0 0.5n", Profile(5 * PS, 0.5 * NS, [(1 * NS, 4 * NS)]))
    assert again[2][0].get("cached") and np.array_equal(again[0], first[0])


def test_cache_key_of_a_profile_run_differs_from_a_plain_one():
    assert cache.key(["deck", "tran 1p 1n", PROFILE.text()]) != cache.key(["deck", "tran 1p 1n"])


# a fresh circuit after each transient on a line

def two_transients(root, deck, first, second):
    """Whether the second run reset the circuit, and its waveform beside that of the same run in a fresh session."""
    session = Session(Path(root) / "run", "reset test: ", root)
    session.simulate(deck, [first], ["time", "v(c)" if "t1" in deck else "v(b)"], what="first")
    again = session.simulate(deck, [second], ["time", "v(c)" if "t1" in deck else "v(b)"], what="second")
    resets = sum(1 for line in session.lines if "Reset re-loads circuit" in line)
    return resets, session.loaded is not None, again


def fresh(root, deck, line):
    session = Session(Path(root) / "run", "fresh: ", root)
    return session.simulate(deck, [line], ["time", "v(c)" if "t1" in deck else "v(b)"], what="only")


def test_circuit_with_a_line_is_reset_after_each_transient(tmp_path):
    resets, loaded, again = in_child(two_transients, tmp_path / "line", LINE, "tran 1p 10n 0 0.1n", "tran 1p 12n 0 0.05n")
    assert (resets, loaded) == (2, True)
    alone = in_child(fresh, tmp_path / "alone", LINE, "tran 1p 12n 0 0.05n")
    assert len(again["time"]) == len(alone["time"])
    assert np.array_equal(again["v(c)"], alone["v(c)"])


def test_circuit_without_a_line_stays_as_it_is(tmp_path):
    resets, loaded, _ = in_child(two_transients, tmp_path / "rc", RC, "tran 1p 10n 0 0.1n", "tran 1p 12n 0 0.05n")
    assert (resets, loaded) == (0, True)


CLOCKED = "* clocked line\nv1 a 0 pwl({clock})\nr1 a b 60\nt1 b 0 c 0 z0=30 td=0.4n\nc1 c 0 3.2p\n.end"
SHORT = "0 0 1e-09 0 1.1e-09 1 6e-09 1 6.1e-09 0 2e-08 0"
LONG = "0 0 1e-09 0 1.1e-09 1 1.1e-08 1 1.11e-08 0 2e-08 0"


def altered_and_written(root):
    session = Session(Path(root) / "run", "alter test: ", root)
    written = session.simulate(CLOCKED.format(clock=SHORT), ["tran 1p 20n 0 0.1n"], ["time", "v(c)"], what="written")
    altered = session.simulate(CLOCKED.format(clock=LONG), [f"alter @v1[pwl] = [ {SHORT} ]", "tran 1p 20n 0 0.1n"],
                               ["time", "v(c)"], what="altered")
    plain = session.simulate(CLOCKED.format(clock=LONG), ["tran 1p 20n 0 0.1n"], ["time", "v(c)"], what="as written after it")
    return written, altered, plain


def test_altered_stimulus_gives_the_waveform_of_a_deck_that_holds_it(tmp_path):
    written, altered, plain = in_child(altered_and_written, tmp_path)
    assert np.array_equal(written["time"], altered["time"]) and np.array_equal(written["v(c)"], altered["v(c)"])
    # the reset after the altered run brings back the stimulus as written
    assert np.interp(10e-9, plain["time"], plain["v(c)"]) > 0.5
    assert np.interp(10e-9, altered["time"], altered["v(c)"]) < 0.5


def test_a_deck_holds_a_line_only_with_a_transmission_line_element():
    assert spice.holds_line(LINE)
    assert not spice.holds_line(RC)
    assert not spice.holds_line("* deck\n.param td=1n\nr1 a b 1k\n.end")
