import math

import numpy as np
import pytest

from iscorr import IscorrError
from iscorr.metrics import (METRICS, MetricError, Metrics, Windows, crossing_count, delay, errors, levels, measure, settling,
                            well_posed, windows, worst)

NS = 1e-9
EDGE = 10 * NS
HALF = 20 * NS
LOW = 0.1
HIGH = 3.0
SWING = HIGH - LOW


def knots(rise_start=11.0, rise=2.0, fall_start=30.5, fall=4.0, stop=80.0):
    """Corners of a clock output with straight ramps between LOW and HIGH, times in ns."""
    points = [(0.0, LOW)]
    for period in (0.0, 40.0):
        points += [(rise_start + period, LOW), (rise_start + rise + period, HIGH),
                   (fall_start + period, HIGH), (fall_start + fall + period, LOW)]
    return [point for point in points if point[0] < stop] + [(stop, LOW)]


def pwl(points):
    t, v = zip(*sorted(points))
    return np.array(t) * NS, np.array(v)


def clock(**shape):
    return pwl(knots(**shape))


def exponential_clock(tau=0.3, step=0.002):
    t = np.arange(0.0, 80.0, step)
    v = np.full_like(t, LOW)
    for start, stop, rising in ((11.0, 30.5, True), (30.5, 51.0, False), (51.0, 70.5, True), (70.5, 80.0, False)):
        part = (t >= start) & (t < stop)
        settle = 1 - np.exp(-(t[part] - start) / tau)
        v[part] = LOW + SWING * settle if rising else HIGH - SWING * settle
    return t * NS, v


def metrics(**values):
    fields = dict(high=HIGH, low=LOW, rise=1.2 * NS, fall=2.4 * NS, duty=0.5)
    fields.update(values)
    times = dict.fromkeys(("t20r", "t80r", "t80f", "t20f", "t50r", "t50f", "t50r2"), math.nan)
    return Metrics(**fields, **times)


# clock waveform

def test_delay_and_windows():
    t, v = clock()
    expected = (11.0 + 2.0 * 0.5) * NS - EDGE
    assert delay(t, v, EDGE, HALF) == pytest.approx(expected, rel=1e-9, abs=0)
    found = windows(t, v, EDGE, HALF)
    assert found.high == pytest.approx((EDGE + expected + HALF / 3, EDGE + expected + 2 * HALF / 3), rel=1e-9, abs=0)
    assert found.low == pytest.approx((EDGE + HALF + expected + HALF / 3, EDGE + HALF + expected + 2 * HALF / 3), rel=1e-9, abs=0)


def test_delay_of_a_clock_held_far_above_ground():
    t, v = clock()
    lifted = 1.8 + (v - LOW) * (3.3 - 1.8) / SWING
    assert delay(t, lifted, EDGE, HALF) == pytest.approx(delay(t, v, EDGE, HALF), rel=1e-9, abs=0)


def test_five_metrics_by_hand():
    t, v = clock()
    found = measure(t, v, windows(t, v, EDGE, HALF))
    assert found.high == pytest.approx(HIGH, abs=1e-12)
    assert found.low == pytest.approx(LOW, abs=1e-12)

    # rising ramp 11 to 13 ns, falling ramp 30.5 to 34.5 ns, next rise at 51 ns
    assert found.t20r == pytest.approx(11.4 * NS, rel=1e-9, abs=0)
    assert found.t80r == pytest.approx(12.6 * NS, rel=1e-9, abs=0)
    assert found.t80f == pytest.approx(31.3 * NS, rel=1e-9, abs=0)
    assert found.t20f == pytest.approx(33.7 * NS, rel=1e-9, abs=0)
    assert found.t50r == pytest.approx(12.0 * NS, rel=1e-9, abs=0)
    assert found.t50f == pytest.approx(32.5 * NS, rel=1e-9, abs=0)
    assert found.t50r2 == pytest.approx(52.0 * NS, rel=1e-9, abs=0)
    assert found.rise == pytest.approx(1.2 * NS, rel=1e-9, abs=0)
    assert found.fall == pytest.approx(2.4 * NS, rel=1e-9, abs=0)
    assert found.duty == pytest.approx(20.5 / 40.0, rel=1e-9)


def test_levels_are_time_weighted():
    # a tilt across the high window, sampled densely in its first half only
    window = windows(*clock(), EDGE, HALF)
    start, stop = window.high
    points = [point for point in knots() if point[0] != 13.0] + [(13.0, 2.9)]
    dense = np.linspace(start, (start + stop) / 2, 200, endpoint=False) / NS
    points += [(time, 2.9 + 0.2 * (time * NS - start) / (stop - start)) for time in dense]
    points += [(stop / NS, 3.1), (30.5, 3.1)]
    t, v = pwl([point for point in points if point != (30.5, HIGH)])
    inside = (t >= start) & (t <= stop)
    assert v[inside].mean() < 2.99
    assert measure(t, v, window).high == pytest.approx(3.0, abs=1e-9)


def test_crossings_between_samples_with_extra_points():
    extra = [(11.13, LOW + SWING * 0.065), (31.0, HIGH - SWING * 0.125), (40.0, LOW)]
    t, v = pwl(knots() + extra)
    found = measure(t, v, windows(t, v, EDGE, HALF))
    assert found.rise == pytest.approx(1.2 * NS, rel=1e-9, abs=0)
    assert found.fall == pytest.approx(2.4 * NS, rel=1e-9, abs=0)


def test_errors_keep_sign():
    reference = metrics()
    model = metrics(high=2.95, low=0.12, rise=1.5 * NS, fall=1.8 * NS, duty=0.51)
    found = errors(reference, model)
    assert found["high_mv"] == pytest.approx(-50.0)
    assert found["low_mv"] == pytest.approx(20.0)
    assert found["rise_pct"] == pytest.approx(25.0)
    assert found["fall_pct"] == pytest.approx(-25.0)
    assert found["duty_pct"] == pytest.approx(2.0)
    assert set(found) == {"high_mv", "low_mv", "rise_pct", "fall_pct", "duty_pct"}


def test_errors_refuse_zero_reference():
    with pytest.raises(IscorrError, match="rise"):
        errors(metrics(rise=0.0), metrics())


# refusals

def test_missing_crossing_is_named():
    t, v = clock(stop=50.5)
    found = windows(t, v, EDGE, HALF)
    with pytest.raises(IscorrError, match=r"second 50 % rising.*50 ns"):
        measure(t, v, found)


def test_missing_rise_is_named():
    # high from the start, one fall, never rises again
    window = windows(*clock(), EDGE, HALF)
    t, v = pwl([(0.0, HIGH), (30.5, HIGH), (34.5, LOW), (80.0, LOW)])
    with pytest.raises(IscorrError, match=r"no 20 % rising crossing .* at or after 10 ns"):
        measure(t, v, window)


def test_window_outside_run():
    t, v = clock()
    window = windows(t, v, EDGE, HALF)
    keep = t <= 44 * NS
    with pytest.raises(IscorrError, match="low level window ends"):
        measure(t[keep], v[keep], window)
    with pytest.raises(IscorrError, match="starts"):
        measure(t, v, Windows(-20 * NS, HALF, 0.0))
    with pytest.raises(IscorrError, match="after the run ends"):
        windows(t[keep], v[keep], EDGE, HALF)


def test_window_past_the_run_names_the_end_of_the_run():
    t, v = clock()
    keep = t <= 44 * NS
    assert t[keep][0] == 0.0
    assert t[keep][-1] == pytest.approx(34.5 * NS, rel=1e-12, abs=0)
    with pytest.raises(IscorrError) as caught:
        windows(t[keep], v[keep], EDGE, HALF)
    assert str(caught.value) == "the delay search window ends at 50 ns, after the run ends at 34.5 ns"


def test_model_pointing_the_wrong_way():
    t, v = clock()
    window = windows(t, v, EDGE, HALF)
    with pytest.raises(IscorrError, match="not above"):
        measure(t, HIGH + LOW - v, window)


@pytest.mark.parametrize("case", ["lengths", "short", "nan", "inf", "repeat", "backwards"])
def test_garbled_waveform(case):
    t, v = clock()
    if case == "lengths":
        v = v[:-1]
    elif case == "short":
        t, v = t[:2], v[:2]
    elif case == "nan":
        v = v.copy()
        v[4] = math.nan
    elif case == "inf":
        t = t.copy()
        t[-1] = math.inf
    elif case == "repeat":
        t = t.copy()
        t[3] = t[2]
    else:
        t = t[::-1]
    with pytest.raises(IscorrError):
        delay(t, v, EDGE, HALF)
    with pytest.raises(IscorrError):
        measure(t, v, Windows(EDGE, HALF, 2 * NS))


@pytest.mark.parametrize("half", [0.0, -HALF, math.nan])
def test_bad_half_period(half):
    t, v = clock()
    with pytest.raises(IscorrError):
        delay(t, v, EDGE, half)
    with pytest.raises(IscorrError):
        Windows(EDGE, half, 2 * NS)


# worst case

def test_worst_either_order():
    assert worst({"rise_pct": 1.0, "fall_pct": 2.0}) == ("fall_pct", 2.0)
    assert worst({"fall_pct": 2.0, "rise_pct": 1.0}) == ("fall_pct", 2.0)


def test_worst_by_magnitude():
    assert worst({"high_mv": 12.0, "low_mv": -30.0, "duty_pct": 4.0}) == ("low_mv", -30.0)


def test_worst_tie_keeps_first():
    assert worst({"a": -2.0, "b": 2.0}) == ("a", -2.0)


def test_worst_refusals():
    with pytest.raises(IscorrError):
        worst({})
    with pytest.raises(IscorrError, match="rise_pct"):
        worst({"high_mv": 1.0, "rise_pct": math.nan})


# well-posed rule

def check(t, v, **options):
    window = windows(t, v, EDGE, HALF)
    return well_posed(t, v, window, measure(t, v, window), **options)


def ill(found):
    return {metric: reasons for metric, reasons in found.items() if reasons}


def test_straight_edge_is_well_posed():
    t, v = clock()
    found = check(t, v)
    assert set(found) == set(METRICS)
    assert ill(found) == {}


def test_straight_edge_moves_one_sixtieth():
    # 1 % of the swing on a straight edge is 1/60 of its 20-80 time
    t, v = clock()
    found = check(t, v, limit=0.016)
    assert [len(found[metric]) for metric in METRICS] == [3, 3, 7, 0, 0]
    assert all("1.7 %" in reason for reason in found["duty"])
    assert ill(check(t, v, limit=0.017)) == {}


def test_single_pole_edge_is_well_posed():
    t, v = exponential_clock()
    assert ill(check(t, v)) == {}


def test_single_pole_edge_moves_most_near_the_settled_level():
    # The crossing nearest the settled level moves tau*ln(0.20/0.19) against a 20-80 time
    # of tau*ln 4, which is 3.7 %. That is 80 % on the rise and 20 % on the fall.
    t, v = exponential_clock()
    found = check(t, v, limit=0.03)
    assert [reason.split(" crossing")[0] for reason in found["rise"]] == ["80 % rising"]
    assert [reason.split(" crossing")[0] for reason in found["fall"]] == ["20 % falling"]
    assert all("3.7 %" in reason for reason in found["rise"] + found["fall"])


def staircase():
    # the first step stops 10 mV below the 80 % threshold and holds there for 2 ns
    plateau = LOW + 0.8 * SWING - 0.010
    points = [point for point in knots() if point not in ((11.0, LOW), (13.0, HIGH))]
    return plateau, pwl(points + [(11.0, LOW), (12.0, plateau), (14.0, plateau), (14.3, HIGH)])


def test_staircase_near_80_is_ill_posed():
    plateau, (t, v) = staircase()
    found = check(t, v)
    assert len(found["rise"]) == 1
    assert found["rise"][0].startswith("80 % rising crossing moves")

    t20 = 11.0 + 0.2 * SWING / (plateau - LOW)
    t79 = 11.0 + 0.79 * SWING / (plateau - LOW)
    t80 = 14.0 + 0.3 * 0.010 / (HIGH - plateau)
    moved = float(found["rise"][0].split("moves ")[1].split(" %")[0])
    assert moved == pytest.approx((t80 - t79) / (t80 - t20) * 100, abs=0.05)


def test_rising_staircase_leaves_fall_and_levels_gated():
    _, (t, v) = staircase()
    found = check(t, v)
    assert found["duty"] == found["rise"]
    assert found["fall"] == found["high"] == found["low"] == []


def test_falling_staircase_leaves_rise_gated():
    # the fall stops 10 mV above the 20 % threshold for 2 ns
    plateau = LOW + 0.2 * SWING + 0.010
    points = [point for point in knots() if point not in ((30.5, HIGH), (34.5, LOW))]
    t, v = pwl(points + [(30.5, HIGH), (31.5, plateau), (33.5, plateau), (33.8, LOW)])
    found = check(t, v)
    assert [reason.split(" crossing")[0] for reason in found["fall"]] == ["20 % falling"]
    assert found["duty"] == found["fall"]
    assert found["rise"] == []


def ringing(dip):
    # the rise overshoots, comes back to dip of the swing, and settles at HIGH
    points = [point for point in knots() if point != (13.0, HIGH)]
    return pwl(points + [(12.0, HIGH + 0.3), (12.5, LOW + dip * SWING), (13.5, HIGH)])


def test_threshold_crossed_three_times_is_ill_posed():
    t, v = ringing(0.75)
    found = check(t, v)
    assert found["rise"] == ["80 % rising threshold is crossed 3 times within the rising edge"]
    assert found["duty"] == found["rise"]
    assert found["fall"] == []


def test_threshold_crossed_once_just_above_the_dip():
    t, v = ringing(0.81)
    found = check(t, v)
    assert not any("crossed" in reason for reason in found["rise"])


def test_crossing_count():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.0, 0.4, 1.0, 1.0])
    assert crossing_count(t, v, 0.5, 0.0, 4.0) == 3
    assert crossing_count(t, v, 0.5, 0.0, 1.5) == 1
    assert crossing_count(t, v, 0.3, 0.0, 4.0) == 1
    assert crossing_count(t, v, 2.0, 0.0, 4.0) == 0


def test_unsettled_low_level():
    # the fall ends 0.2 V above LOW and creeps down with a 3 ns time constant
    t = np.linspace(0.0, 80.0, 8001) * NS
    v = np.interp(t, *clock(fall=2.0))
    ramp = (t >= 30.5 * NS) & (t < 32.5 * NS)
    tail = (t >= 32.5 * NS) & (t < 51.0 * NS)
    v[ramp] = HIGH - (HIGH - LOW - 0.2) * (t[ramp] - 30.5 * NS) / (2 * NS)
    v[tail] = LOW + 0.2 * np.exp(-(t[tail] - 32.5 * NS) / (3 * NS))
    reasons = settling(t, v, windows(t, v, EDGE, HALF))
    assert len(reasons) == 1
    assert reasons[0].startswith("low level strays")


@pytest.mark.parametrize("offset, settled", [(0.006, False), (0.004, True)])
def test_settling_limit(offset, settled):
    # the high level starts offset above 3.0 V and comes down to it at 24 ns, inside the window
    points = [point for point in knots() if point != (13.0, HIGH)]
    t, v = pwl(points + [(13.0, HIGH + offset), (20.0, HIGH + offset), (24.0, HIGH)])
    window = windows(t, v, EDGE, HALF)
    assert window.high[0] < 20 * NS < 24 * NS < window.high[1]
    reasons = settling(t, v, window)
    if settled:
        assert reasons == []
    else:
        assert len(reasons) == 1
        assert reasons[0].startswith("high level strays 6.0 mV")


def test_settling_refuses_a_bad_limit():
    t, v = clock()
    with pytest.raises(MetricError, match="settling limit must be positive"):
        settling(t, v, windows(t, v, EDGE, HALF), settle_volts=0.0)


def test_levels_of_an_inverted_waveform_keep_their_order():
    t = np.linspace(0.0, 60e-9, 601)
    v = np.where((t > 12e-9) & (t < 32e-9), 0.1, 3.0)
    found = windows(t, 3.1 - v, 10e-9, 20e-9)
    high, low = levels(t, v, found)
    assert high == pytest.approx(0.1) and low == pytest.approx(3.0)
    with pytest.raises(MetricError, match="not above"):
        measure(t, v, found)
