import json
import math
from collections import namedtuple

import numpy as np
import pytest

from iscorr import check, checkpoint, kit, metrics, playback, results
from iscorr.spice import SimulationError, StuckSessionError

NS = 1e-9
START = checkpoint.first_step(None)
SEARCH = checkpoint.SEARCH_STEP * checkpoint.STEP_SKEW
HIGH = 3.0
DELAY = 1 * NS
RAMP = 1 * NS
CREEP = 1.0
REACH = DELAY + RAMP / 2
TRANSISTOR, MODEL = "playback_transistor.sp", "playback_model.sp"
LUMPED = ".subckt network pad probe\nrseries pad probe 10\ncprobe probe 0 2p\n.ends network\n"
LINE = ".subckt network pad probe\nrseries pad near 10\ntline near 0 probe 0 z0=50 td=0.5n\ncprobe probe 0 2p\n.ends network\n"

Run = namedtuple("Run", "name stop step largest profile half network_file stimulus clock")


class Bench:
    """A stand-in for testbench.Bench that answers each deck with a clock of straight edges at the probe.

    Each edge holds samples * START / step time points between its 20 % and 80 % levels, and each level starts
    CREEP off its final value just after the ramp ends and reaches it settle seconds later. Only fine transistor runs,
    those with a profile, take the drift of their ramp, the lift of their high level and the shape in fine. The model
    deck gets the base waveform unless model says otherwise."""

    pad = "fakepad"
    ports = ["vss", "vdd", "iovss", "iovdd", "c2p", "pad"]
    corner = kit.corner("typ")

    def __init__(self, samples=40, settle=5 * NS, model=None, drift=None, lift=None, fine=None):
        self.samples, self.settle, self.model = samples, settle, model
        self.drift = drift or (lambda step: 0.0)
        self.lift = lift or (lambda step: 0.0)
        self.fine = fine or {}
        self.runs = []

    def run(self, name, analysis, vectors, detail="", **values):
        words = analysis[-1].split()
        stop, largest = float(words[2]), float(words[4])
        profile = values.get("profile")
        step = largest if profile is None else profile.fine

        # half period from the stop time
        half = (stop - checkpoint.FIRST_EDGE - largest) / 2 if profile is None else (stop - checkpoint.FIRST_EDGE) / 2.5
        altered = [line for line in analysis if line.startswith("alter @vc2p[pwl]")]
        clock = altered[0].split("[", 2)[2].strip(" ]") if altered else None
        found = Run(name, stop, step, largest, profile, half, values.get("network_file"), values.get("stimulus"), clock)
        self.runs.append(found)
        return self.answer(found)

    def answer(self, run):
        if run.name == MODEL and self.model is not None:
            return self.model(run.stop, run.step)
        shape = {"settle": self.settle}
        if run.name == TRANSISTOR and run.profile is not None:
            shape |= self.fine | {"ramp": RAMP * (1 + self.drift(run.step)), "high": HIGH + self.lift(run.step)}
        return dict(zip(("time", "probe"), clock(run.stop, run.step, self.samples, half=run.half, **shape)))


def clock(stop, step, samples, settle, high=HIGH, ramp=RAMP, delay=DELAY, half=None):
    half = half or (stop - checkpoint.FIRST_EDGE) / 2.5
    count = int(round(samples * START / step))
    starts = [(checkpoint.FIRST_EDGE + delay + index * half, index % 2 == 0) for index in range(3)]
    times = list(np.arange(0.0, stop, START)) + [stop]
    for start, _ in starts:
        inside = start + (0.2 + 0.6 * (np.arange(count) + 0.5) / count) * ramp
        times = [time for time in times if not start <= time <= start + ramp + settle]
        times += [start, *inside, start + ramp, start + ramp + settle]
        times += list(np.arange(start + ramp, start + ramp + settle, START / 4))
    t = np.unique(np.round(times, 18))
    t = t[t <= stop]
    v = np.zeros_like(t)
    for start, rising in starts:
        share = np.clip((t - start) / ramp, 0.0, 1.0)
        creep = CREEP * np.clip(1 - (t - start - ramp) / settle, 0.0, 1.0) * (t > start + ramp)
        level = share * high + creep if rising else (1 - share) * high - creep
        after = t >= start
        v[after] = level[after]
    return t, v


def network(tmp_path, text=LUMPED, name="lumped.cir"):
    path = tmp_path / name
    path.write_text(text)
    return path


def events_for(half):
    return [(checkpoint.FIRST_EDGE, "rising"), (checkpoint.FIRST_EDGE + half, "falling"), (checkpoint.FIRST_EDGE + 2 * half, "rising")]


COLUMN = playback.Column(None, None, None, None, 1e-12, 3.3, [], [])
SOLVED = {edge: (np.array([0.0, 1 * NS]), np.array(up), 1 - np.array(up))
          for edge, up in (("rising", [0.0, 1.0]), ("falling", [1.0, 0.0]))}


def run(tmp_path, bench, solved=SOLVED, path=None):
    return checkpoint.run_point(bench, COLUMN, solved, path or network(tmp_path), events_for, 0.1 * NS)


def whys(found):
    return [each["why"] for each in found.tries]


def steps_of(bench, name):
    return [each.step for each in bench.runs if each.name == name]


WIDE = checkpoint.FIRST_HALF / 3 + REACH * (1 + checkpoint.SPAN_MARGIN) + checkpoint.COARSE_RATIO * START


def partner(step):
    return step > 1.5 * START


def at_partner(step):
    return step > 1.5 * START


def near(step, steps):
    return any(abs(step - each) < 1e-3 * each for each in steps)


# settling search

def test_sound_point_takes_a_search_run_a_fine_pair_and_one_model_run(tmp_path):
    bench = Bench()
    path = network(tmp_path)
    found = run(tmp_path, bench, path=path)
    assert [each.name for each in bench.runs] == [TRANSISTOR] * 3 + [MODEL]
    assert [each.step for each in bench.runs] == pytest.approx([SEARCH, START, 2 * START, START], rel=1e-12, abs=0)
    assert whys(found) == ["settling search", "first fine step", "convergence partner", "converged step"]
    assert found.half == checkpoint.FIRST_HALF
    assert found.step == START
    reference, model = bench.runs[1].profile, bench.runs[-1].profile
    assert (model.fine, model.coarse) == (reference.fine, reference.coarse)
    assert [start for start, _ in model.spans] == [start for start, _ in reference.spans]
    assert [stop - start for start, stop in model.spans] == pytest.approx([WIDE] * 3, rel=1e-9, abs=0)
    assert {each.network_file for each in bench.runs} == {path.resolve()}
    assert all(not reasons for reasons in found.ill_posed.values())
    assert found.errors == pytest.approx(dict.fromkeys(checkpoint.ERROR_KEYS.values(), 0.0), abs=1e-9)


def test_every_transistor_run_of_a_point_shares_one_deck_and_alters_the_stimulus_to_its_own(tmp_path):
    bench = Bench(settle=10 * NS)
    run(tmp_path, bench)
    transistor = [each for each in bench.runs if each.name == TRANSISTOR]
    written = playback.stimulus(events_for(checkpoint.FIRST_HALF), Bench.corner.vdd, 0.1 * NS, checkpoint.FIRST_EDGE + 2.5 * checkpoint.FIRST_HALF)
    assert {each.half for each in transistor} >= {20 * NS, 40 * NS, 80 * NS}
    assert {each.stimulus for each in transistor} == {written}
    for each in transistor:
        half = round(each.half / NS) * NS
        assert each.clock == playback.stimulus(events_for(half), Bench.corner.vdd, 0.1 * NS, checkpoint.FIRST_EDGE + 2.5 * half)
    assert all(each.clock is None for each in bench.runs if each.name == MODEL)


def test_settling_search_quadruples_at_the_coarse_step_without_a_profile(tmp_path):
    bench = Bench(settle=300 * NS)
    found = run(tmp_path, bench)
    halves = [20 * NS, 80 * NS, 320 * NS, 1280 * NS]
    assert whys(found)[:5] == ["settling search"] + ["settling search, half period quadrupled"] * 3 + ["first fine step"]
    assert [each["half"] for each in found.tries[:5]] == pytest.approx(halves + [1280 * NS], rel=1e-12, abs=0)
    search = bench.runs[:4]
    assert [each.profile for each in search] == [None] * 4
    assert [each.largest for each in search] == pytest.approx([SEARCH] * 4, rel=1e-12, abs=0)
    assert [each.stop for each in search] == pytest.approx([checkpoint.FIRST_EDGE + 2 * half + SEARCH for half in halves], rel=1e-12, abs=0)
    assert bench.runs[4].profile.fine == START
    assert found.half == pytest.approx(1280 * NS, rel=1e-12, abs=0)


@pytest.mark.parametrize("settle, doublings", [(5 * NS, 0), (10 * NS, 1), (20 * NS, 2), (300 * NS, checkpoint.HALF_DOUBLINGS)])
def test_half_period_doubles_until_settled(tmp_path, settle, doublings):
    found = run(tmp_path, Bench(settle=settle))
    assert found.half == pytest.approx(checkpoint.FIRST_HALF * 2 ** doublings, rel=1e-12, abs=0)


@pytest.mark.parametrize("settle, half", [(10 * NS, 40 * NS), (20 * NS, 80 * NS)])
def test_search_run_that_shows_half_its_period_settled_hands_on_that_half(tmp_path, settle, half):
    found = run(tmp_path, Bench(settle=settle))
    assert whys(found)[:3] == ["settling search", "settling search, half period quadrupled", "first fine step"]
    assert [each["half"] for each in found.tries[:3]] == pytest.approx([20 * NS, 80 * NS, half], rel=1e-12, abs=0)


def test_search_that_never_settles_hands_its_last_half_to_the_fine_stage(tmp_path):
    bench = Bench(settle=450 * NS)
    with pytest.raises(checkpoint.TransistorFailure, match=r"fakepad at typ on lumped: the transistor waveform is not settled "
                                                      r"after 6 doublings of the half period \(1280 ns\)"):
        run(tmp_path, bench)
    assert [each.half for each in bench.runs] == pytest.approx([20 * NS, 80 * NS, 320 * NS, 1280 * NS, 1280 * NS], rel=1e-9, abs=0)
    assert [each.profile is None for each in bench.runs] == [True] * 4 + [False]


def test_fine_run_unsettled_after_a_settled_search_doubles_the_half(tmp_path):
    found = run(tmp_path, Bench(fine={"settle": 8 * NS}))
    assert whys(found) == ["settling search", "first fine step", "half period doubled", "convergence partner", "converged step"]
    assert [each["half"] for each in found.tries] == pytest.approx([20 * NS, 20 * NS, 40 * NS, 40 * NS, 40 * NS], rel=1e-12, abs=0)
    assert found.half == pytest.approx(40 * NS, rel=1e-12, abs=0)


STRAYED_HALF = 40 * NS


def strayed(high_stray, low_stray):
    """A clock at STRAYED_HALF up to a step past its second rising edge whose levels hold their stray through the
    start of the level windows of half that period and settle before those of the whole."""
    half = STRAYED_HALF
    rise, fall = checkpoint.FIRST_EDGE + DELAY, checkpoint.FIRST_EDGE + half + DELAY
    corners = [(0.0, 0.0), (rise, 0.0), (rise + RAMP, HIGH + high_stray), (rise + 5 * half / 24, HIGH + high_stray),
               (rise + half / 4, HIGH), (fall, HIGH), (fall + RAMP, -low_stray), (fall + 5 * half / 24, -low_stray),
               (fall + half / 4, 0.0), (checkpoint.FIRST_EDGE + 2 * half + START, 0.0)]
    t, v = np.array(corners).T
    return t, v


@pytest.mark.parametrize("high_stray, low_stray, settles", [(5.01e-3, 0.0, False), (0.0, 5.01e-3, False), (4.99e-3, 4.99e-3, True),
                                                             (-5.01e-3, 0.0, False), (0.0, -5.01e-3, False)])
def test_shorter_settles_reads_the_level_windows_of_half_the_period(high_stray, low_stray, settles):
    t, v = strayed(high_stray, low_stray)
    windows = metrics.windows(t, v, checkpoint.FIRST_EDGE, STRAYED_HALF)
    assert not metrics.settling(t, v, windows)
    assert checkpoint.shorter_settles((t, v), windows, STRAYED_HALF / 2) is settles


def test_shorter_settles_is_false_on_a_run_that_ends_inside_a_window():
    t, v = strayed(0.0, 0.0)
    windows = metrics.windows(t, v, checkpoint.FIRST_EDGE, STRAYED_HALF)
    keep = t < checkpoint.FIRST_EDGE + STRAYED_HALF + REACH + STRAYED_HALF / 4
    assert checkpoint.shorter_settles((t[keep], v[keep]), windows, STRAYED_HALF / 2) is False


# fine stage

@pytest.mark.parametrize("text, search, coarse", [(LUMPED, SEARCH, checkpoint.COARSE_RATIO * START),
                                                  (LINE, 0.5 * NS * checkpoint.STEP_SKEW, 0.5 * NS * checkpoint.STEP_SKEW)])
def test_search_and_fine_runs_keep_their_largest_step_below_the_line_delay(tmp_path, text, search, coarse):
    bench = Bench()
    run(tmp_path, bench, path=network(tmp_path, text))
    fine = checkpoint.first_step(playback.line_delay(text))
    assert bench.runs[0].largest == pytest.approx(search, rel=1e-12, abs=0)
    assert bench.runs[1].profile.fine == fine
    assert bench.runs[1].profile.coarse == pytest.approx(coarse, rel=1e-12, abs=0)
    assert bench.runs[1].largest == pytest.approx(coarse, rel=1e-6, abs=0)


FINE = 0.1 * NS
SKEW = checkpoint.STEP_SKEW
RATIO = checkpoint.COARSE_RATIO


@pytest.mark.parametrize("line, expected", [(None, RATIO * FINE), (RATIO * FINE / SKEW * 1.001, RATIO * FINE),
                                            (RATIO * FINE / SKEW * 0.999, RATIO * FINE * 0.999),
                                            (FINE / SKEW * 1.001, FINE * 1.001), (FINE / SKEW * 0.999, FINE)])
def test_coarse_step_stays_below_the_line_delay_and_never_below_the_fine_step(line, expected):
    coarse = checkpoint.coarse_step(FINE, line)
    assert coarse == pytest.approx(expected, rel=1e-12, abs=0)
    assert coarse >= FINE
    if line and coarse > FINE:
        assert coarse < line


@pytest.mark.parametrize("half, line", [(20 * NS, None), (80 * NS, 0.5 * NS)])
def test_profile_spans_start_at_each_stimulus_edge_and_reach_past_its_level_window(half, line):
    events = events_for(half)
    profile = checkpoint.profile_for(events, half, REACH, START, line)
    windows = metrics.Windows(checkpoint.FIRST_EDGE, half, REACH)
    assert (profile.fine, profile.coarse) == (START, checkpoint.coarse_step(START, line))
    assert [start for start, _ in profile.spans] == [at for at, _ in events]
    window_starts = [windows.high[0], windows.low[0], windows.high[0] + 2 * half]
    past = [stop - start for (_, stop), start in zip(profile.spans, window_starts)]
    assert past == pytest.approx([REACH * checkpoint.SPAN_MARGIN + profile.coarse] * 3, rel=1e-9, abs=0)


@pytest.mark.parametrize("settle, length", [(5 * NS, 5 * NS), (WIDE * 1.001, WIDE), (None, WIDE)])
def test_profile_spans_end_at_the_settle_time_where_it_comes_first(settle, length):
    profile = checkpoint.profile_for(events_for(checkpoint.FIRST_HALF), checkpoint.FIRST_HALF, REACH, START, None, settle)
    assert [stop - start for start, stop in profile.spans] == pytest.approx([length] * 3, rel=1e-9, abs=0)


# spans that end where the search run settles

BAND = checkpoint.SETTLE_BAND


def settled_at(settle):
    """Time from the stimulus edge at which the clock of the stand-in bench comes within half the settle band."""
    return DELAY + RAMP + (1 - BAND / 2 * HIGH / CREEP) * settle


def test_fine_spans_end_two_search_steps_after_the_search_run_settles(tmp_path):
    bench = Bench()
    found = run(tmp_path, bench)
    assert "spans widened" not in whys(found)
    fine = [each for each in bench.runs if each.name == TRANSISTOR and each.profile is not None]
    for each in fine:
        lengths = [stop - start for start, stop in each.profile.spans]
        assert lengths == pytest.approx([settled_at(5 * NS) + 2 * SEARCH] * 3, rel=0, abs=START / 4)
        assert lengths[0] < WIDE
    model = next(each for each in bench.runs if each.name == MODEL)
    assert [stop - start for start, stop in model.profile.spans] == pytest.approx([WIDE] * 3, rel=1e-9, abs=0)


@pytest.mark.parametrize("settle, widened", [(10 * NS, True), (8 * NS, False)])
def test_reference_that_leaves_the_band_after_its_span_runs_again_to_the_level_windows(tmp_path, settle, widened):
    bench = Bench(fine={"settle": settle})
    found = run(tmp_path, bench)
    assert ("spans widened" in whys(found)) is widened
    last = [each for each, why in zip(bench.runs, whys(found)) if why in ("first fine step", "half period doubled", "spans widened")][-1]
    wide = found.half / 3 + REACH * (1 + checkpoint.SPAN_MARGIN) + checkpoint.COARSE_RATIO * START
    length = last.profile.spans[0][1] - last.profile.spans[0][0]
    assert length == pytest.approx(wide if widened else settled_at(5 * NS) + 2 * SEARCH, rel=0, abs=START / 4)
    if widened:
        after = whys(found)[whys(found).index("spans widened") + 1:]
        assert after == ["convergence partner", "converged step"]


def test_search_that_fails_leaves_the_spans_to_the_level_windows(tmp_path):
    bench = Bench()
    failing = bench.run

    def run_or_stop(name, analysis, vectors, detail="", **values):
        if values.get("profile") is None:
            raise SimulationError("doAnalyses: TRAN:  Timestep too small; time = 1e-09, timestep = 1e-20: trouble with node probe")
        return failing(name, analysis, vectors, detail, **values)

    bench.run = run_or_stop
    found = run(tmp_path, bench)
    assert whys(found)[checkpoint.NUDGES + 1] == "first fine step"
    # the search's half period stands for the delay, so the spans overlap and merge into one
    first = next(each for each in bench.runs if each.profile is not None)
    wide = checkpoint.FIRST_HALF / 3 + checkpoint.FIRST_HALF * (1 + checkpoint.SPAN_MARGIN) + checkpoint.COARSE_RATIO * START
    assert len(first.profile.spans) == 1
    assert first.profile.spans[0] == pytest.approx((checkpoint.FIRST_EDGE, checkpoint.FIRST_EDGE + 2 * checkpoint.FIRST_HALF + wide), rel=1e-9, abs=0)


def creeping(rise_settle, fall_settle, stray=0.0, at=None):
    """A clock of straight 1 ns edges at FIRST_HALF whose levels start 0.2 V off after the ramp and reach their value
    the given times after the stimulus edge, at 1 ps points; stray lifts the one point at the time at."""
    edge, half = checkpoint.FIRST_EDGE, checkpoint.FIRST_HALF
    corners = [(0.0, 0.0), (edge, 0.0), (edge + RAMP, HIGH + 0.2), (edge + rise_settle, HIGH),
               (edge + half, HIGH), (edge + half + RAMP, -0.2), (edge + half + fall_settle, 0.0), (edge + 2 * half, 0.0),
               (edge + 2 * half + RAMP, HIGH + 0.2), (edge + 2 * half + rise_settle, HIGH), (edge + 2.5 * half, HIGH)]
    t = np.linspace(0.0, edge + 2.5 * half, 52001)
    if at is not None:
        t = np.union1d(t, [at])
    v = np.interp(t, *zip(*corners))
    if at is not None:
        v[t == at] += stray
    return t, v


WINDOWS = metrics.Windows(checkpoint.FIRST_EDGE, checkpoint.FIRST_HALF, 0.0)


@pytest.mark.parametrize("rise_settle, fall_settle", [(3 * NS, 4 * NS), (4 * NS, 3 * NS)])
def test_settle_time_takes_the_later_edge(rise_settle, fall_settle):
    t, v = creeping(rise_settle, fall_settle)
    # 0.2 V of creep comes within 0.15 V, a twentieth of the 3 V swing, a quarter of the way along it
    later = RAMP + 0.25 * (4 * NS - RAMP)
    assert checkpoint.settle_time(t, v, WINDOWS, 0.05) == pytest.approx(later, rel=0, abs=2e-12)


@pytest.mark.parametrize("share, counted", [(1.001, True), (0.999, False)])
def test_settle_time_counts_a_point_just_past_the_band(share, counted):
    t, v = creeping(3 * NS, 3 * NS, stray=HIGH * 0.05 * share, at=checkpoint.FIRST_EDGE + 5 * NS)
    assert bool(checkpoint.settle_time(t, v, WINDOWS, 0.05) > 5 * NS) is counted


def test_settle_time_of_a_waveform_without_a_swing_fails():
    t = np.linspace(0.0, 60 * NS, 601)
    with pytest.raises(metrics.MetricError, match="not above the low level"):
        checkpoint.settle_time(t, np.full_like(t, 1.0), WINDOWS, 0.05)


def test_settle_time_of_a_run_that_ends_before_a_window_fails():
    t, v = creeping(3 * NS, 3 * NS)
    keep = t < checkpoint.FIRST_EDGE + checkpoint.FIRST_HALF
    with pytest.raises(metrics.MetricError):
        checkpoint.settle_time(t[keep], v[keep], WINDOWS, 0.05)


EDGE, HALF = checkpoint.FIRST_EDGE, checkpoint.FIRST_HALF


@pytest.mark.parametrize("at, share, edges", [(EDGE + 5 * NS, 1.001, ["rising"]), (EDGE + 5 * NS, 0.999, []),
                                              (EDGE + 3.5 * NS, 1.5, []), (EDGE + HALF + 5 * NS, -1.001, ["falling"]),
                                              (EDGE + 2 * HALF + 5 * NS, 1.001, ["second rising"])])
def test_strays_names_the_edges_that_leave_the_band_past_their_span(at, share, edges):
    t, v = creeping(3 * NS, 3 * NS, stray=HIGH * BAND * share, at=at)
    found = metrics.measure(*creeping(3 * NS, 3 * NS), WINDOWS)
    assert checkpoint.strays(t, v, WINDOWS, found, 4 * NS, BAND) == edges


@pytest.mark.parametrize("share, widened", [(1.001, True), (0.999, False)])
def test_spans_widen_when_the_fine_delay_passes_the_search_delay_by_the_margin(tmp_path, monkeypatch, share, widened):
    monkeypatch.setattr(checkpoint, "settle_time", lambda *arguments: 1.0)
    delay = REACH * (1 + checkpoint.SPAN_MARGIN) * share
    bench = Bench(fine={"delay": delay - RAMP / 2})
    found = run(tmp_path, bench)
    assert whys(found)[:3] == ["settling search", "first fine step", "spans widened" if widened else "convergence partner"]

    def reach(each):
        return (each.profile.spans[0][1] - checkpoint.FIRST_EDGE - checkpoint.FIRST_HALF / 3 - each.profile.coarse) / (1 + checkpoint.SPAN_MARGIN)

    assert reach(bench.runs[1]) == pytest.approx(REACH, rel=1e-9, abs=0)
    assert reach(bench.runs[-1]) == pytest.approx(delay if widened else REACH, rel=1e-9, abs=0)


@pytest.mark.parametrize("samples, halvings", [(checkpoint.EDGE_SAMPLES, 0), (checkpoint.EDGE_SAMPLES - 1, 1),
                                               (checkpoint.EDGE_SAMPLES / 2 ** checkpoint.STEP_HALVINGS, checkpoint.STEP_HALVINGS)])
def test_step_halves_until_each_edge_holds_its_points(tmp_path, samples, halvings):
    found = run(tmp_path, Bench(samples=samples))
    assert found.step == pytest.approx(START / 2 ** halvings, rel=1e-12, abs=0)
    assert whys(found).count("edge points") == halvings


def test_too_few_points_after_the_last_halving_fails(tmp_path):
    with pytest.raises(checkpoint.TransistorFailure, match=f"an edge of 19 time points after {checkpoint.STEP_HALVINGS} halvings of the step"):
        run(tmp_path, Bench(samples=(checkpoint.EDGE_SAMPLES - 1) / 2 ** checkpoint.STEP_HALVINGS))


@pytest.mark.parametrize("rising, falling", [(30, 25), (25, 30)])
def test_edge_samples_take_the_fewer(rising, falling):
    t = np.linspace(0.0, 1.0, 1001)
    found = type("Found", (), {"t20r": 0.1, "t80r": 0.1 + (rising - 1) / 1000, "t80f": 0.5, "t20f": 0.5 + (falling - 1) / 1000})
    assert checkpoint.edge_samples(t, found) == 25


# convergence of the reference

def settling_drift(halvings, share=checkpoint.REFERENCE_TIMING):
    """A rise and fall time that shrinks by a quarter at each halving from the partner on, and moves by just under
    the tolerance after the given number of halvings."""
    def drift(step):
        count = round(math.log2(START / step))
        return 0.99 * share * 4 / 3 * 4.0 ** (halvings - 1 - count)
    return drift


@pytest.mark.parametrize("halvings", [1, 2, checkpoint.REFERENCE_HALVINGS])
def test_reference_halves_until_it_stops_moving(tmp_path, halvings):
    found = run(tmp_path, Bench(drift=settling_drift(halvings)))
    assert found.step == pytest.approx(START / 2 ** halvings, rel=1e-12, abs=0)
    assert "convergence partner" in whys(found)
    assert whys(found).count("convergence") == halvings
    assert found.moved["rise"] < checkpoint.REFERENCE_TIMING
    assert found.moved["fall"] < checkpoint.REFERENCE_TIMING


@pytest.mark.parametrize("factor, step", [(1.01, START / 2), (0.99, START)])
def test_partner_that_moves_an_edge_by_a_share_of_the_tolerance(tmp_path, factor, step):
    moved = checkpoint.PARTNER_SHARE * checkpoint.REFERENCE_TIMING * factor
    found = run(tmp_path, Bench(drift=lambda each: moved if at_partner(each) else 0.0))
    assert found.step == pytest.approx(step, rel=1e-12, abs=0)
    assert found.moved["rise"] == pytest.approx(moved if step == START else 0.0, rel=1e-6, abs=1e-12)


@pytest.mark.parametrize("factor, step", [(1.01, START / 2), (0.99, START)])
def test_partner_that_moves_a_level_by_a_share_of_the_tolerance(tmp_path, factor, step):
    lift = checkpoint.PARTNER_SHARE * checkpoint.REFERENCE_LEVEL * factor
    found = run(tmp_path, Bench(lift=lambda each: lift if at_partner(each) else 0.0))
    assert found.step == pytest.approx(step, rel=1e-12, abs=0)
    assert found.moved["high"] == pytest.approx(lift if step == START else 0.0, rel=1e-6, abs=1e-12)
    assert found.moved["rise"] == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("factor, step", [(1.02, START / 4), (0.98, START / 2)])
def test_pairs_after_the_partner_need_the_whole_tolerance(tmp_path, factor, step):
    def drift(each):
        if near(each, [2 * START]):
            return 0.05
        return checkpoint.REFERENCE_TIMING * factor if near(each, [START]) else 0.0

    found = run(tmp_path, Bench(drift=drift))
    assert found.step == pytest.approx(step, rel=1e-12, abs=0)


@pytest.mark.parametrize("moved, moving", [({"high": 1.0e-3}, True), ({"high": 0.99e-3}, False), ({"low": 1.0e-3}, True),
                                           ({"low": 0.99e-3}, False), ({"rise": 0.005}, True), ({"fall": 0.00499}, False),
                                           ({"duty": 0.005}, True), ({"high": 0.99e-3, "rise": 0.005}, True)])
def test_reference_is_still_moving_from_1_mV_on_a_level_and_half_a_percent_on_a_timing(moved, moving):
    assert checkpoint.still_moving(moved) is moving


@pytest.mark.parametrize("moved, moving", [({"high": 0.25e-3}, True), ({"high": 0.2475e-3}, False), ({"rise": 0.00125}, True),
                                           ({"rise": 0.0012375}, False)])
def test_partner_is_still_moving_from_a_quarter_of_the_figures(moved, moving):
    assert checkpoint.still_moving(moved, 0.25) is moving


@pytest.mark.parametrize("lift, step", [(1.01e-3, START / 4), (0.99e-3, START / 2)])
def test_pairs_after_the_partner_halve_again_from_1_mV_on_the_high_level(tmp_path, lift, step):
    def raised(each):
        if near(each, [2 * START]):
            return 0.05
        return lift if near(each, [START]) else 0.0

    found = run(tmp_path, Bench(lift=raised))
    assert found.step == pytest.approx(step, rel=1e-12, abs=0)


def test_previous_edge_point_run_is_the_partner(tmp_path):
    bench = Bench(samples=checkpoint.EDGE_SAMPLES - 1)
    found = run(tmp_path, bench)
    assert steps_of(bench, TRANSISTOR) == pytest.approx([SEARCH, START, START / 2], rel=1e-12, abs=0)
    assert whys(found) == ["settling search", "first fine step", "edge points", "converged step"]
    assert found.moved == pytest.approx(dict.fromkeys(("high", "low", "rise", "fall", "duty"), 0.0), abs=1e-12)


def test_partner_that_cannot_be_measured_falls_back_to_halving(tmp_path):
    bench = Bench()
    answer = bench.answer

    def flat_partner(each):
        if each.profile is not None and at_partner(each.step):
            return {"time": np.linspace(0.0, each.stop, 101), "probe": np.zeros(101)}
        return answer(each)

    bench.answer = flat_partner
    found = run(tmp_path, bench)
    assert found.step == pytest.approx(START / 2, rel=1e-12, abs=0)
    assert whys(found) == ["settling search", "first fine step", "convergence partner", "convergence", "converged step"]


def test_reference_that_never_settles_fails(tmp_path):
    with pytest.raises(checkpoint.TransistorFailure, match=f"still moves after {checkpoint.REFERENCE_HALVINGS} halvings of the step"):
        run(tmp_path, Bench(drift=lambda step: 0.2 * step / START))


def test_reference_movement_of_each_metric():
    coarse = type("Found", (), {"high": 3.0, "low": 0.0, "rise": 1.0e-9, "fall": 2.0e-9, "duty": 0.5})
    fine = type("Found", (), {"high": 2.9985, "low": 0.002, "rise": 1.01e-9, "fall": 1.98e-9, "duty": 0.5})
    moved = checkpoint.reference_movement(coarse, fine, {"duty": ["crossed 3 times"]})
    assert moved == pytest.approx({"high": 1.5e-3, "low": 2e-3, "rise": 0.01 / 1.01, "fall": 0.02 / 1.98}, rel=1e-6)
    assert checkpoint.reference_movement(fine, coarse, {}) ["rise"] == pytest.approx(0.01, rel=1e-6)


# decks that stop

TIMESTEP = "doAnalyses: TRAN:  Timestep too small; time = 4.2e-08, timestep = 1.25e-23"
HALT = ("fakepad at typ, deck playback_transistor.sp: halted after 2040001 accepted time points at t = 3.04e-08 s, past the "
        "ceiling of 2040000 (50 x stop / step, with stop / step = 40800)")
OUTCOMES = {TIMESTEP: "stops with 'Timestep too small'", HALT: "is " + HALT[HALT.index("halted after"):]}


class StoppingBench(Bench):
    """Answers the transistor deck at the steps in stopping, and the model deck at those in model_stopping, with the
    message of a run that stopped or was halted."""

    def __init__(self, stopping, model_stopping=(), message=TIMESTEP, **options):
        super().__init__(**options)
        self.stopping, self.model_stopping, self.message = stopping, model_stopping, message

    def answer(self, run):
        if near(run.step, self.stopping if run.name == TRANSISTOR else self.model_stopping):
            raise SimulationError(self.message)
        return super().answer(run)


@pytest.mark.parametrize("message", [TIMESTEP, HALT])
def test_transistor_deck_that_stops_runs_again_at_a_nudged_step(tmp_path, message):
    bench = StoppingBench([START], message=message)
    found = run(tmp_path, bench)
    nudged = START * checkpoint.NUDGE
    assert steps_of(bench, TRANSISTOR) == pytest.approx([SEARCH, START, nudged, 2 * nudged], rel=1e-3, abs=0)
    assert found.step == pytest.approx(nudged, rel=1e-3, abs=0)
    assert bench.runs[-1][:3] == (MODEL, bench.runs[-3].stop, bench.runs[-3].step)
    assert found.tries[1] == {"deck": "transistor", "half": checkpoint.FIRST_HALF, "step": START, "why": "first fine step",
                              "outcome": OUTCOMES[message]}
    assert [(each["deck"], each["why"], each["outcome"]) for each in found.tries[2:]] == [
        ("transistor", "nudge 1 after the transistor deck", "ran"), ("transistor", "convergence partner", "ran"),
        ("model", "converged step", "ran")]


@pytest.mark.parametrize("message", [TIMESTEP, HALT])
def test_transistor_deck_that_stops_at_every_nudge_fails(tmp_path, message):
    steps = [START * checkpoint.NUDGE ** count for count in range(checkpoint.NUDGES + 1)]
    with pytest.raises(checkpoint.TransistorFailure) as failure:
        run(tmp_path, StoppingBench(steps, message=message))
    text = str(failure.value)
    assert text.startswith(f"fakepad at typ on lumped: the transistor waveform cannot be simulated at {checkpoint.NUDGES + 1} steps: ")
    for step in steps:
        assert f"at {step * 1e12:.4g} ps it {OUTCOMES[message]}" in text
    found = run(tmp_path, StoppingBench(steps[:-1], message=message))
    assert found.step == pytest.approx(steps[-1], rel=1e-3, abs=0)


def test_search_run_that_stops_is_nudged(tmp_path):
    found = run(tmp_path, StoppingBench([SEARCH]))
    assert [(each["step"], each["why"], each["outcome"]) for each in found.tries[:3]] == [
        (pytest.approx(SEARCH, rel=1e-12, abs=0), "settling search", OUTCOMES[TIMESTEP]),
        (pytest.approx(SEARCH * checkpoint.NUDGE, rel=1e-12, abs=0), "nudge 1 after the transistor deck", "ran"),
        (START, "first fine step", "ran")]


def test_finer_reference_that_stops_is_nudged(tmp_path):
    moved = 2 * checkpoint.PARTNER_SHARE * checkpoint.REFERENCE_TIMING
    bench = StoppingBench([START / 2], drift=lambda each: moved if at_partner(each) else 0.0)
    found = run(tmp_path, bench)
    assert found.step == pytest.approx(START / 2 * checkpoint.NUDGE, rel=1e-3, abs=0)
    assert steps_of(bench, TRANSISTOR) == pytest.approx([SEARCH, START, 2 * START, START / 2, START / 2 * checkpoint.NUDGE], rel=1e-3, abs=0)


def test_partner_that_stops_at_every_nudge_falls_back_to_halving(tmp_path):
    found = run(tmp_path, StoppingBench([2 * START * checkpoint.NUDGE ** count for count in range(checkpoint.NUDGES + 1)]))
    assert found.step == pytest.approx(START / 2, rel=1e-12, abs=0)
    stopped = OUTCOMES[TIMESTEP]
    assert [(each["why"], each["outcome"]) for each in found.tries[2:]] == [
        ("convergence partner", stopped), *[(f"nudge {count} after the transistor deck", stopped) for count in range(1, checkpoint.NUDGES + 1)],
        ("convergence", "ran"), ("converged step", "ran")]


def test_other_transistor_deck_error_is_no_retry(tmp_path):
    bench = Bench()
    bench.run = lambda *arguments, **values: (_ for _ in ()).throw(SimulationError("ngspice: unknown subckt"))
    with pytest.raises(SimulationError, match="unknown subckt"):
        run(tmp_path, bench)


def test_transistor_waveform_without_a_crossing_fails(tmp_path):
    bench = Bench()
    bench.run = lambda name, analysis, vectors, detail="", **values: {"time": np.linspace(0, 1e-6, 11), "probe": np.zeros(11)}
    with pytest.raises(checkpoint.TransistorFailure, match="on lumped: the transistor waveform"):
        run(tmp_path, bench)


# model that cannot be measured

def nudged_drift(step):
    """A transistor edge 0.1 % slower at the nudged steps than at the converged one, well inside the tolerance."""
    return 0.001 if step < 0.95 * START else 0.0


@pytest.mark.parametrize("message", [TIMESTEP, HALT])
def test_model_deck_that_stops_at_one_step_runs_both_decks_at_the_nudged_step(tmp_path, message):
    bench = StoppingBench([], [START], message=message, drift=nudged_drift)
    found = run(tmp_path, bench)
    nudged = START * checkpoint.NUDGE
    assert [each.name for each in bench.runs] == [TRANSISTOR] * 3 + [MODEL, TRANSISTOR, MODEL]
    assert [each.step for each in bench.runs] == pytest.approx([SEARCH, START, 2 * START, START, nudged, nudged], rel=1e-3, abs=0)
    assert bench.runs[-1].profile.text() == bench.runs[-2].profile.text()
    assert found.failure == ""
    assert found.step == pytest.approx(nudged, rel=1e-3, abs=0)
    # the error is taken against the transistor run at the nudged step, whose edge is 0.1 % slower
    assert found.errors["rise_pct"] == pytest.approx(-0.1 / 1.001, rel=1e-6, abs=0)
    assert found.transistor.rise == pytest.approx(0.6 * RAMP * 1.001, rel=1e-6, abs=0)
    assert [(each["deck"], each["why"], each["outcome"]) for each in found.tries[-3:]] == [
        ("model", "converged step", OUTCOMES[message]),
        ("transistor", "nudge 1 after the model deck", "ran"), ("model", "nudge 1 after the model deck", "ran")]


def test_model_deck_that_stops_at_every_step_the_transistor_runs_gives_nan(tmp_path):
    steps = [START * checkpoint.NUDGE ** count for count in range(checkpoint.NUDGES + 1)]
    bench = StoppingBench([steps[2]], steps, message=HALT)
    found = run(tmp_path, bench)
    assert steps_of(bench, MODEL) == pytest.approx([steps[0], steps[1], steps[3]], rel=1e-3, abs=0)
    assert steps_of(bench, TRANSISTOR)[3:] == pytest.approx(steps[1:], rel=1e-3, abs=0)
    halted = ("is halted after 2040001 accepted time points at t = 3.04e-08 s, past the ceiling of 2040000 "
              "(50 x stop / step, with stop / step = 40800)")
    assert found.failure == (
        "model deck: stops or is halted at every step at which the transistor deck runs: "
        f"at {steps[0] * 1e12:.4g} ps the model deck {halted}; at {steps[1] * 1e12:.4g} ps the model deck {halted}; "
        f"at {steps[2] * 1e12:.4g} ps the transistor deck {halted}; at {steps[3] * 1e12:.4g} ps the model deck {halted}")
    assert all(math.isnan(value) for value in found.errors.values())
    assert found.step == pytest.approx(steps[0], rel=1e-3, abs=0)
    assert found.transistor is not None


def test_model_deck_that_stops_where_no_nudged_transistor_run_ran_fails_the_transistor(tmp_path):
    steps = [START * checkpoint.NUDGE ** count for count in range(checkpoint.NUDGES + 1)]
    bench = StoppingBench(steps[1:], steps[:1])
    with pytest.raises(checkpoint.TransistorFailure) as failure:
        run(tmp_path, bench)
    stopped = OUTCOMES[TIMESTEP]
    assert str(failure.value) == (
        f"fakepad at typ on lumped: the transistor waveform cannot be simulated at any of the {checkpoint.NUDGES} nudged steps "
        f"at which the model deck was to run again: at {steps[0] * 1e12:.4g} ps the model deck {stopped}; "
        + "; ".join(f"at {step * 1e12:.4g} ps the transistor deck {stopped}" for step in steps[1:]))
    assert steps_of(bench, MODEL) == pytest.approx(steps[:1], rel=1e-3, abs=0)


STUCK = ("fakepad at typ, deck playback_model.sp: 'tran 2e-11 5.2e-08 0 3.2e-09' could not be halted after 2040001 "
         "points")


class StuckBench(StoppingBench):
    """A StoppingBench whose session cannot be halted from the run named by deck and step on, which it refuses."""

    def __init__(self, deck, step, *arguments, **options):
        super().__init__(*arguments, **options)
        self.stuck_deck, self.stuck_step, self.stuck = deck, step, False

    def answer(self, run):
        if self.stuck or (run.name == self.stuck_deck and near(run.step, [self.stuck_step])):
            self.stuck = True
            raise StuckSessionError(STUCK)
        return super().answer(run)


def test_model_deck_of_a_stuck_session_fails_the_point_and_not_the_model(tmp_path):
    bench = StuckBench(MODEL, START, [])
    with pytest.raises(StuckSessionError, match="could not be halted after 2040001 points"):
        run(tmp_path, bench)
    assert [each.name for each in bench.runs][-1] == MODEL


def test_stuck_session_after_a_model_stop_fails_the_point_and_not_the_model(tmp_path):
    nudged = START * checkpoint.NUDGE
    bench = StuckBench(TRANSISTOR, nudged, [], [START])
    with pytest.raises(StuckSessionError):
        run(tmp_path, bench)
    assert steps_of(bench, TRANSISTOR)[-1] == pytest.approx(nudged, rel=1e-3, abs=0)
    assert steps_of(bench, MODEL) == pytest.approx([START], rel=1e-3, abs=0)


def test_model_deck_that_runs_only_at_the_last_nudge_is_measured(tmp_path):
    steps = [START * checkpoint.NUDGE ** count for count in range(checkpoint.NUDGES + 1)]
    found = run(tmp_path, StoppingBench([], steps[:-1]))
    assert found.failure == ""
    assert found.step == pytest.approx(steps[-1], rel=1e-3, abs=0)


def test_report_of_an_unmeasurable_model_names_the_steps(tmp_path):
    steps = [START * checkpoint.NUDGE ** count for count in range(checkpoint.NUDGES + 1)]
    found = run(tmp_path, StoppingBench([], steps))
    lines = []
    check.metric_table([found], lines.append)
    line = next(line for line in lines if "cannot be measured" in line)
    assert "the model cannot be measured, so its figures are nan: model deck: stops or is halted at every step" in line
    for step in steps:
        assert f"at {step * 1e12:.4g} ps the model deck stops with 'Timestep too small'" in line
    record = json.loads(json.dumps(results._point_record(found), default=float))
    assert [(each["deck"], each["step"], each["outcome"]) for each in record["tries"]][-2:] == [
        ("transistor", pytest.approx(steps[-1], rel=1e-9, abs=0), "ran"), ("model", pytest.approx(steps[-1], rel=1e-9, abs=0),
                                                                            "stops with 'Timestep too small'")]


def test_other_model_deck_error_is_no_retry(tmp_path):
    def broken(stop, step):
        raise SimulationError("fakepad at typ, deck playback_model.sp: ngspice: unknown subckt")

    bench = Bench(model=broken)
    found = run(tmp_path, bench)
    assert found.failure == "model deck: fakepad at typ, deck playback_model.sp: ngspice: unknown subckt"
    assert steps_of(bench, MODEL) == [START]
    assert all(math.isnan(value) for value in found.errors.values())


def test_flat_model_keeps_its_levels_and_loses_its_edges(tmp_path):
    def flat(stop, step):
        t = np.linspace(0.0, stop, 2001)
        return {"time": t, "probe": np.full_like(t, 1.0)}

    found = run(tmp_path, Bench(model=flat))
    assert found.failure.startswith("model waveform: ")
    assert found.errors["high_mv"] == pytest.approx((1.0 - HIGH) * 1e3, rel=1e-6)
    assert found.errors["low_mv"] == pytest.approx(1.0e3, rel=1e-6)
    assert math.isnan(found.errors["rise_pct"]) and math.isnan(found.errors["duty_pct"])


def test_model_without_switching_coefficients_gives_nan(tmp_path):
    bench = Bench()
    found = run(tmp_path, bench, solved="the rising waveforms do not determine Ku and Kd")
    assert found.failure == "model: the rising waveforms do not determine Ku and Kd"
    assert all(math.isnan(value) for value in found.errors.values())
    assert [each.name for each in bench.runs] == [TRANSISTOR] * 3


def test_slower_model_reads_a_longer_rise(tmp_path):
    found = run(tmp_path, Bench(model=lambda stop, step: dict(zip(("time", "probe"), clock(stop, step, 40, 5 * NS, ramp=1.1 * RAMP)))))
    assert found.failure == ""
    assert found.errors["rise_pct"] == pytest.approx(10.0, rel=1e-6)
    assert found.errors["fall_pct"] == pytest.approx(10.0, rel=1e-6)
    assert found.errors["high_mv"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("delay, expected", [(None, 0.2 * NS), (3 * NS, 0.2 * NS), (1 * NS, 0.2 * NS), (0.39 * NS, 0.078 * NS),
                                             (0.05 * NS, 0.01 * NS)])
def test_first_step_is_skewed_off_the_line_delay(delay, expected):
    step = checkpoint.first_step(delay)
    assert step == pytest.approx(expected * checkpoint.STEP_SKEW, rel=1e-12, abs=0)
    if delay:
        for halvings in range(checkpoint.STEP_HALVINGS + checkpoint.REFERENCE_HALVINGS + 1):
            ratio = delay / (step / 2 ** halvings)
            assert abs(ratio - round(ratio)) > 1e-3


def test_search_that_stops_at_every_nudge_leaves_the_half_period_to_the_fine_stage(tmp_path):
    searches = [SEARCH * checkpoint.NUDGE ** count for count in range(checkpoint.NUDGES + 1)]
    bench = StoppingBench(searches, message=HALT, settle=20 * NS)
    found = run(tmp_path, bench)
    whys = [each["why"] for each in found.tries if each["deck"] == "transistor"]
    assert whys[:checkpoint.NUDGES + 1] == ["settling search"] + [f"nudge {count} after the transistor deck" for count in range(1, checkpoint.NUDGES + 1)]
    assert whys[checkpoint.NUDGES + 1:checkpoint.NUDGES + 3] == ["first fine step", "half period doubled"]
    assert found.half == pytest.approx(checkpoint.FIRST_HALF * 4, rel=1e-12, abs=0)
    first_fine = next(each for each in bench.runs if each.profile is not None)
    assert first_fine.half == pytest.approx(checkpoint.FIRST_HALF, rel=1e-12, abs=0)
    assert first_fine.profile.spans[0][1] - first_fine.profile.spans[0][0] > checkpoint.FIRST_HALF
