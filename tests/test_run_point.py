import json
import math

import numpy as np
import pytest

from iscorr import check, kit, playback
from iscorr.spice import SimulationError

NS = 1e-9
START = check.first_step(None)
HIGH = 3.0
DELAY = 1 * NS
RAMP = 1 * NS
CREEP = 1.0


class Bench:
    """A stand-in for extract.Bench that answers each deck with a clock of straight edges at the probe.

    Each edge holds samples * MAX_STEP / step time points between its 20 % and 80 % levels, and each level
    starts CREEP off its final value just after the ramp ends and reaches it settle seconds later. The model deck gets the
    same waveform unless model says otherwise."""

    pad = "fakepad"
    ports = ["vss", "vdd", "iovss", "iovdd", "c2p", "pad"]
    corner = kit.corner("typ")

    def __init__(self, samples=40, settle=5 * NS, model=None, drift=None):
        self.samples, self.settle, self.model = samples, settle, model
        self.drift = drift or (lambda step: 0.0)
        self.runs = []

    def run(self, name, analysis, vectors, detail="", **values):
        words = analysis[0].split()
        stop, step = float(words[2]), float(words[4])
        self.runs.append((name, stop, step))
        if name == "playback_model.sp" and self.model is not None:
            return self.model(stop, step)
        ramp = RAMP * (1 + self.drift(step)) if name == "playback_transistor.sp" else RAMP
        return dict(zip(("time", "probe"), clock(stop, step, self.samples, self.settle, ramp=ramp)))


def clock(stop, step, samples, settle, high=HIGH, ramp=RAMP):
    half = (stop - check.FIRST_EDGE) / 2.5
    count = int(round(samples * START / step))
    starts = [(check.FIRST_EDGE + DELAY + index * half, index % 2 == 0) for index in range(3)]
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


def network(tmp_path):
    path = tmp_path / "lumped.cir"
    path.write_text(".subckt network pad probe\nrseries pad probe 10\ncprobe probe 0 2p\n.ends network\n")
    return path


def events_for(half):
    return [(check.FIRST_EDGE, "rising"), (check.FIRST_EDGE + half, "falling"), (check.FIRST_EDGE + 2 * half, "rising")]


COLUMN = playback.Column(None, None, None, None, 1e-12, 3.3, [], [])
SOLVED = {edge: (np.array([0.0, 1 * NS]), np.array(up), 1 - np.array(up))
          for edge, up in (("rising", [0.0, 1.0]), ("falling", [1.0, 0.0]))}


def run(tmp_path, bench, solved=SOLVED):
    return check.run_point(bench, COLUMN, solved, network(tmp_path), events_for, 0.1 * NS)


# half period and step

def test_sound_point_takes_two_transistor_runs_and_one_model_run(tmp_path):
    bench = Bench()
    found = run(tmp_path, bench)
    assert [name for name, _, _ in bench.runs] == ["playback_transistor.sp"] * 2 + ["playback_model.sp"]
    assert found.half == check.FIRST_HALF
    assert found.step == START / 2
    assert bench.runs[-1][2] == found.step
    assert all(not reasons for reasons in found.ill_posed.values())
    assert found.errors == pytest.approx(dict.fromkeys(check.ERROR_KEYS.values(), 0.0), abs=1e-9)


@pytest.mark.parametrize("settle, doublings", [(5 * NS, 0), (20 * NS, 2), (300 * NS, check.HALF_DOUBLINGS)])
def test_half_period_doubles_until_settled(tmp_path, settle, doublings):
    found = run(tmp_path, Bench(settle=settle))
    assert found.half == pytest.approx(check.FIRST_HALF * 2 ** doublings, rel=1e-12, abs=0)


def test_unsettled_after_the_last_doubling_fails(tmp_path):
    with pytest.raises(check.TransistorFailure, match="fakepad at typ on lumped: the transistor waveform is not settled "
                                                      "after 6 doublings of the half period"):
        run(tmp_path, Bench(settle=450 * NS))


@pytest.mark.parametrize("samples, halvings", [(check.EDGE_SAMPLES, 0), (check.EDGE_SAMPLES - 1, 1),
                                               (check.EDGE_SAMPLES / 2 ** check.STEP_HALVINGS, check.STEP_HALVINGS)])
def test_step_halves_until_each_edge_holds_its_points(tmp_path, samples, halvings):
    found = run(tmp_path, Bench(samples=samples))
    assert found.step == pytest.approx(START / 2 ** (halvings + 1), rel=1e-12, abs=0)


# convergence of the reference

def settling_drift(halvings, share=check.REFERENCE_TIMING):
    """A rise and fall time that shrinks by a quarter at each halving and moves by just under the tolerance after
    the given number of halvings."""
    def drift(step):
        count = round(math.log2(START / step))
        return 0.99 * share * 4 / 3 * 4.0 ** (halvings - 1 - count)
    return drift


@pytest.mark.parametrize("halvings", [1, 2, check.REFERENCE_HALVINGS])
def test_reference_halves_until_it_stops_moving(tmp_path, halvings):
    bench = Bench(drift=settling_drift(halvings))
    found = run(tmp_path, bench)
    assert found.step == pytest.approx(START / 2 ** halvings, rel=1e-12, abs=0)
    assert found.moved["rise"] < check.REFERENCE_TIMING
    assert found.moved["fall"] < check.REFERENCE_TIMING


def test_reference_just_past_the_tolerance_halves_again(tmp_path):
    moved = check.REFERENCE_TIMING * 1.02

    def drift(step):
        return moved if step == START else 0.0

    found = run(tmp_path, Bench(drift=drift))
    assert found.step == pytest.approx(START / 4, rel=1e-12, abs=0)
    found = run(tmp_path, Bench(drift=lambda step: check.REFERENCE_TIMING * 0.98 if step == START else 0.0))
    assert found.step == pytest.approx(START / 2, rel=1e-12, abs=0)


def test_reference_that_never_settles_fails(tmp_path):
    with pytest.raises(check.TransistorFailure, match=f"still moves after {check.REFERENCE_HALVINGS} halvings of the step"):
        run(tmp_path, Bench(drift=lambda step: 0.2 * step / START))


def test_reference_movement_of_each_metric():
    coarse = type("Found", (), {"high": 3.0, "low": 0.0, "rise": 1.0e-9, "fall": 2.0e-9, "duty": 0.5})
    fine = type("Found", (), {"high": 2.9985, "low": 0.002, "rise": 1.01e-9, "fall": 1.98e-9, "duty": 0.5})
    moved = check.reference_movement(coarse, fine, {"duty": ["crossed 3 times"]})
    assert moved == pytest.approx({"high": 1.5e-3, "low": 2e-3, "rise": 0.01 / 1.01, "fall": 0.02 / 1.98}, rel=1e-6)
    assert check.reference_movement(fine, coarse, {}) ["rise"] == pytest.approx(0.01, rel=1e-6)


def test_too_few_points_after_the_last_halving_fails(tmp_path):
    with pytest.raises(check.TransistorFailure, match=f"an edge of 19 time points after {check.STEP_HALVINGS} halvings of the step"):
        run(tmp_path, Bench(samples=(check.EDGE_SAMPLES - 1) / 2 ** check.STEP_HALVINGS))


TIMESTEP = "doAnalyses: TRAN:  Timestep too small; time = 4.2e-08, timestep = 1.25e-23"
HALT = ("fakepad at typ, deck playback_transistor.sp: halted after 2040001 accepted time points at t = 3.04e-08 s, past the "
        "ceiling of 2040000 (50 x stop / step, with stop / step = 40800)")
OUTCOMES = {TIMESTEP: "stops with 'Timestep too small'", HALT: "is " + HALT[HALT.index("halted after"):]}


def near(step, steps):
    return any(abs(step - each) < 1e-3 * each for each in steps)


class StoppingBench(Bench):
    """Answers the transistor deck at the steps in stopping, and the model deck at those in model_stopping, with the
    message of a run that stopped or was halted."""

    def __init__(self, stopping, model_stopping=(), message=TIMESTEP, **options):
        super().__init__(**options)
        self.stopping, self.model_stopping, self.message = stopping, model_stopping, message

    def run(self, name, analysis, vectors, detail="", **values):
        step = float(analysis[0].split()[4])
        if near(step, self.stopping if name == "playback_transistor.sp" else self.model_stopping):
            self.runs.append((name, None, step))
            raise SimulationError(self.message)
        return super().run(name, analysis, vectors, detail, **values)


def steps_of(bench, name):
    return [step for each, _, step in bench.runs if each == name]


@pytest.mark.parametrize("message", [TIMESTEP, HALT])
def test_transistor_deck_that_stops_runs_again_at_a_nudged_step(tmp_path, message):
    bench = StoppingBench([START], message=message)
    found = run(tmp_path, bench)
    steps = steps_of(bench, "playback_transistor.sp")
    assert steps == pytest.approx([START, START * check.NUDGE, START * check.NUDGE / 2], rel=1e-3, abs=0)
    assert found.step == pytest.approx(START * check.NUDGE / 2, rel=1e-3, abs=0)
    assert bench.runs[-1] == ("playback_model.sp", bench.runs[-2][1], bench.runs[-2][2])
    assert found.tries[0] == {"deck": "transistor", "half": check.FIRST_HALF, "step": START, "why": "first step",
                              "outcome": OUTCOMES[message]}
    assert [(each["deck"], each["why"], each["outcome"]) for each in found.tries[1:]] == [
        ("transistor", "nudge 1 after the transistor deck", "ran"), ("transistor", "convergence", "ran"),
        ("model", "converged step", "ran")]


@pytest.mark.parametrize("message", [TIMESTEP, HALT])
def test_transistor_deck_that_stops_at_every_nudge_fails(tmp_path, message):
    steps = [START * check.NUDGE ** count for count in range(check.NUDGES + 1)]
    with pytest.raises(check.TransistorFailure) as failure:
        run(tmp_path, StoppingBench(steps, message=message))
    text = str(failure.value)
    assert text.startswith(f"fakepad at typ on lumped: the transistor waveform cannot be simulated at {check.NUDGES + 1} steps: ")
    for step in steps:
        assert f"at {step * 1e12:.4g} ps it {OUTCOMES[message]}" in text
    found = run(tmp_path, StoppingBench(steps[:-1], message=message))
    assert found.step == pytest.approx(steps[-1] / 2, rel=1e-3, abs=0)


def test_finer_reference_that_stops_is_nudged(tmp_path):
    bench = StoppingBench([START / 2])
    found = run(tmp_path, bench)
    assert found.step == pytest.approx(START / 2 * check.NUDGE, rel=1e-3, abs=0)
    assert [step for name, _, step in bench.runs if name == "playback_transistor.sp"] == pytest.approx(
        [START, START / 2, START / 2 * check.NUDGE], rel=1e-3, abs=0)


def test_other_transistor_deck_error_is_no_retry(tmp_path):
    bench = Bench()
    bench.run = lambda *arguments, **values: (_ for _ in ()).throw(SimulationError("ngspice: unknown subckt"))
    with pytest.raises(SimulationError, match="unknown subckt"):
        run(tmp_path, bench)


def test_transistor_waveform_without_a_crossing_fails(tmp_path):
    bench = Bench()
    bench.run = lambda name, analysis, vectors, detail="", **values: {"time": np.linspace(0, 1e-6, 11), "probe": np.zeros(11)}
    with pytest.raises(check.TransistorFailure, match="on lumped: the transistor waveform"):
        run(tmp_path, bench)


@pytest.mark.parametrize("rising, falling", [(30, 25), (25, 30)])
def test_edge_samples_take_the_fewer(rising, falling):
    t = np.linspace(0.0, 1.0, 1001)
    found = type("Found", (), {"t20r": 0.1, "t80r": 0.1 + (rising - 1) / 1000, "t80f": 0.5, "t20f": 0.5 + (falling - 1) / 1000})
    assert check.edge_samples(t, found) == 25


# model that cannot be measured

def nudged_drift(step):
    """A transistor edge 0.1 % slower at the nudged steps than at the converged one, well inside the tolerance."""
    return 0.001 if step < 0.95 * START / 2 else 0.0


@pytest.mark.parametrize("message", [TIMESTEP, HALT])
def test_model_deck_that_stops_at_one_step_runs_both_decks_at_the_nudged_step(tmp_path, message):
    bench = StoppingBench([], [START / 2], message=message, drift=nudged_drift)
    found = run(tmp_path, bench)
    nudged = START / 2 * check.NUDGE
    assert [name for name, _, _ in bench.runs] == ["playback_transistor.sp"] * 2 + ["playback_model.sp", "playback_transistor.sp",
                                                                                   "playback_model.sp"]
    assert [step for _, _, step in bench.runs] == pytest.approx([START, START / 2, START / 2, nudged, nudged], rel=1e-3, abs=0)
    assert found.failure == ""
    assert found.step == pytest.approx(nudged, rel=1e-3, abs=0)
    # the error is taken against the transistor run at the nudged step, whose edge is 0.1 % slower
    assert found.errors["rise_pct"] == pytest.approx(-0.1 / 1.001, rel=1e-6, abs=0)
    assert found.transistor.rise == pytest.approx(0.6 * RAMP * 1.001, rel=1e-6, abs=0)
    assert [(each["deck"], each["why"], each["outcome"]) for each in found.tries[-3:]] == [
        ("model", "converged step", OUTCOMES[message]),
        ("transistor", "nudge 1 after the model deck", "ran"), ("model", "nudge 1 after the model deck", "ran")]


def test_model_deck_that_stops_at_every_step_the_transistor_runs_gives_nan(tmp_path):
    steps = [START / 2 * check.NUDGE ** count for count in range(check.NUDGES + 1)]
    bench = StoppingBench([steps[2]], steps, message=HALT)
    found = run(tmp_path, bench)
    assert steps_of(bench, "playback_model.sp") == pytest.approx([steps[0], steps[1], steps[3]], rel=1e-3, abs=0)
    assert steps_of(bench, "playback_transistor.sp")[2:] == pytest.approx(steps[1:], rel=1e-3, abs=0)
    halted = ("is halted after 2040001 accepted time points at t = 3.04e-08 s, past the ceiling of 2040000 "
              "(50 x stop / step, with stop / step = 40800)")
    assert found.failure == (
        "model deck: stops or is halted at every step at which the transistor deck runs: "
        f"at {steps[0] * 1e12:.4g} ps the model deck {halted}; at {steps[1] * 1e12:.4g} ps the model deck {halted}; "
        f"at {steps[2] * 1e12:.4g} ps the transistor deck {halted}; at {steps[3] * 1e12:.4g} ps the model deck {halted}")
    assert all(math.isnan(value) for value in found.errors.values())
    assert found.step == pytest.approx(steps[0], rel=1e-3, abs=0)
    assert found.transistor is not None


def test_model_deck_that_runs_only_at_the_last_nudge_is_measured(tmp_path):
    steps = [START / 2 * check.NUDGE ** count for count in range(check.NUDGES + 1)]
    found = run(tmp_path, StoppingBench([], steps[:-1]))
    assert found.failure == ""
    assert found.step == pytest.approx(steps[-1], rel=1e-3, abs=0)


def test_report_of_an_unmeasurable_model_names_the_steps(tmp_path):
    steps = [START / 2 * check.NUDGE ** count for count in range(check.NUDGES + 1)]
    found = run(tmp_path, StoppingBench([], steps))
    lines = []
    check.metric_table([found], lines.append)
    line = next(line for line in lines if "cannot be measured" in line)
    assert "the model cannot be measured, so its figures are nan: model deck: stops or is halted at every step" in line
    for step in steps:
        assert f"at {step * 1e12:.4g} ps the model deck stops with 'Timestep too small'" in line
    record = json.loads(json.dumps(check._point_record(found), default=float))
    assert [(each["deck"], each["step"], each["outcome"]) for each in record["tries"]][-2:] == [
        ("transistor", pytest.approx(steps[-1], rel=1e-9, abs=0), "ran"), ("model", pytest.approx(steps[-1], rel=1e-9, abs=0),
                                                                            "stops with 'Timestep too small'")]


def test_other_model_deck_error_is_no_retry(tmp_path):
    def broken(stop, step):
        raise SimulationError("fakepad at typ, deck playback_model.sp: ngspice: unknown subckt")

    bench = Bench(model=broken)
    found = run(tmp_path, bench)
    assert found.failure == "model deck: fakepad at typ, deck playback_model.sp: ngspice: unknown subckt"
    assert steps_of(bench, "playback_model.sp") == [START / 2]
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
    assert [name for name, _, _ in bench.runs] == ["playback_transistor.sp"] * 2


def test_slower_model_reads_a_longer_rise(tmp_path):
    found = run(tmp_path, Bench(model=lambda stop, step: dict(zip(("time", "probe"), clock(stop, step, 40, 5 * NS, ramp=1.1 * RAMP)))))
    assert found.failure == ""
    assert found.errors["rise_pct"] == pytest.approx(10.0, rel=1e-6)
    assert found.errors["fall_pct"] == pytest.approx(10.0, rel=1e-6)
    assert found.errors["high_mv"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("delay, expected", [(None, 0.2 * NS), (3 * NS, 0.2 * NS), (1 * NS, 0.2 * NS), (0.39 * NS, 0.078 * NS),
                                             (0.05 * NS, 0.01 * NS)])
def test_first_step_is_skewed_off_the_line_delay(delay, expected):
    step = check.first_step(delay)
    assert step == pytest.approx(expected * check.STEP_SKEW, rel=1e-12, abs=0)
    if delay:
        for halvings in range(check.STEP_HALVINGS + check.REFERENCE_HALVINGS + 1):
            ratio = delay / (step / 2 ** halvings)
            assert abs(ratio - round(ratio)) > 1e-3
