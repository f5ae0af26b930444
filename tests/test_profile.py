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

def loaded_after(root, deck, line):
    session = Session(Path(root) / "run", "reload test: ", root)
    session.simulate(deck, [line], ["time"], what="first")
    return session.loaded is not None


def test_circuit_with_a_line_is_removed_after_its_transient(tmp_path):
    assert in_child(loaded_after, tmp_path / "line", LINE, "tran 1p 10n 0 0.1n") is False
    assert in_child(loaded_after, tmp_path / "rc", RC, "tran 1p 10n 0 0.1n") is True


def test_a_deck_holds_a_line_only_with_a_transmission_line_element():
    assert spice.holds_line(LINE)
    assert not spice.holds_line(RC)
    assert not spice.holds_line("* deck\n.param td=1n\nr1 a b 1k\n.end")
