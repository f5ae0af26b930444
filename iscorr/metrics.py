import math
from dataclasses import dataclass

import numpy as np

from . import IscorrError


SETTLING = "settling limit"


class MetricError(IscorrError):
    """A waveform, clock or window that the five metrics cannot be taken on."""


def _ns(seconds):
    return f"{seconds * 1e9:.4g} ns"


def _waveform(t, v):
    try:
        t = np.asarray(t, dtype=float)
        v = np.asarray(v, dtype=float)
    except (TypeError, ValueError):
        raise MetricError("the waveform is not numeric") from None
    if t.ndim != 1 or v.ndim != 1:
        raise MetricError("time and voltage must be one-dimensional arrays")
    if t.size != v.size:
        raise MetricError(f"time has {t.size} samples but voltage has {v.size}")
    if t.size < 3:
        raise MetricError(f"a waveform needs at least 3 samples, this one has {t.size}")
    if not (np.isfinite(t).all() and np.isfinite(v).all()):
        raise MetricError("the waveform holds NaN or inf")
    bad = np.flatnonzero(np.diff(t) <= 0)
    if bad.size:
        raise MetricError(f"time is not strictly increasing at sample {bad[0] + 1} ({_ns(t[bad[0] + 1])})")
    return t, v


def _clock(edge, half):
    try:
        edge = float(edge)
        half = float(half)
    except (TypeError, ValueError):
        raise MetricError("the clock edge and half period must be numbers") from None
    if not (math.isfinite(edge) and math.isfinite(half)):
        raise MetricError("the clock edge and half period must be finite")
    if half <= 0:
        raise MetricError(f"the half period must be positive, got {half:g} s")
    return edge, half


def _inside(t, span, name):
    start, stop = span
    if start < t[0]:
        raise MetricError(f"the {name} window starts at {_ns(start)}, before the run begins at {_ns(t[0])}")
    if stop > t[-1]:
        raise MetricError(f"the {name} window ends at {_ns(stop)}, after the run ends at {_ns(t[-1])}")


def _span(t, v, start, stop):
    keep = (t > start) & (t < stop)
    times = np.concatenate(([start], t[keep], [stop]))
    return times, np.interp(times, t, v)


def _mean(t, v, start, stop):
    times, values = _span(t, v, start, stop)
    return float(np.sum((values[1:] + values[:-1]) * np.diff(times)) / 2 / (stop - start))


def _crossing(t, v, level, start, rising, name):
    keep = t > start
    times = np.concatenate(([start], t[keep]))
    values = np.concatenate(([np.interp(start, t, v)], v[keep]))
    before, after = values[:-1], values[1:]
    if rising:
        hits = np.flatnonzero((before < level) & (after >= level))
    else:
        hits = np.flatnonzero((before > level) & (after <= level))
    if not hits.size:
        raise MetricError(f"no {name} crossing of {level:.4g} V at or after {_ns(start)}")
    i = hits[0]
    return float(times[i] + (level - before[i]) / (after[i] - before[i]) * (times[i + 1] - times[i]))


def delay(t, v, edge, half):
    t, v = _waveform(t, v)
    edge, half = _clock(edge, half)
    _inside(t, (edge, edge + 2 * half), "delay search")
    # midway between the extremes, so that a load that holds the low level far above ground still crosses it
    span = _span(t, v, edge, edge + 2 * half)[1]
    threshold = (span.max() + span.min()) / 2
    return _crossing(t, v, threshold, edge, True, "rising delay threshold") - edge


@dataclass(frozen=True)
class Windows:
    edge: float
    half: float
    delay: float

    def __post_init__(self):
        _clock(self.edge, self.half)
        if not math.isfinite(self.delay):
            raise MetricError("the delay must be finite")

    @property
    def high(self):
        start = self.edge + self.delay + self.half / 3
        return start, start + self.half / 3

    @property
    def low(self):
        start = self.edge + self.half + self.delay + self.half / 3
        return start, start + self.half / 3


def windows(t, v, edge, half):
    found = delay(t, v, edge, half)
    return Windows(float(edge), float(half), found)


@dataclass(frozen=True)
class Metrics:
    high: float
    low: float
    rise: float
    fall: float
    duty: float
    t20r: float
    t80r: float
    t80f: float
    t20f: float
    t50r: float
    t50f: float
    t50r2: float

    @property
    def swing(self):
        return self.high - self.low


def levels(t, v, windows):
    """(high, low), accepted in either order so that an inverted model shows its level error."""
    t, v = _waveform(t, v)
    _inside(t, windows.high, "high level")
    _inside(t, windows.low, "low level")
    return _mean(t, v, *windows.high), _mean(t, v, *windows.low)


def _levels(t, v, windows):
    high, low = levels(t, v, windows)
    if high <= low:
        raise MetricError(f"the high level {high:.4g} V is not above the low level {low:.4g} V")
    return high, low


def measure(t, v, windows):
    t, v = _waveform(t, v)
    high, low = _levels(t, v, windows)
    swing = high - low
    edge, half = windows.edge, windows.half

    t20r = _crossing(t, v, low + 0.2 * swing, edge, True, "20 % rising")
    t80r = _crossing(t, v, low + 0.8 * swing, t20r, True, "80 % rising")
    t80f = _crossing(t, v, low + 0.8 * swing, edge + half, False, "80 % falling")
    t20f = _crossing(t, v, low + 0.2 * swing, t80f, False, "20 % falling")

    t50r = _crossing(t, v, low + 0.5 * swing, edge, True, "50 % rising")
    t50f = _crossing(t, v, low + 0.5 * swing, edge + half, False, "50 % falling")
    t50r2 = _crossing(t, v, low + 0.5 * swing, edge + 2 * half, True, "second 50 % rising")
    time_high = t50f - t50r
    time_low = t50r2 - t50f

    return Metrics(high, low, t80r - t20r, t20f - t80f, time_high / (time_high + time_low),
                   t20r, t80r, t80f, t20f, t50r, t50f, t50r2)


def errors(reference, model):
    found = {
        "high_mv": (model.high - reference.high) * 1e3,
        "low_mv": (model.low - reference.low) * 1e3,
    }
    for name in ("rise", "fall", "duty"):
        base = getattr(reference, name)
        if not math.isfinite(base) or base == 0:
            raise MetricError(f"the reference {name} is {base:g}; a relative error needs a finite non-zero reference")
        found[f"{name}_pct"] = (getattr(model, name) - base) / base * 100
    for key, value in found.items():
        if not math.isfinite(value):
            raise MetricError(f"the {key} error is {value}")
    return found


METRICS = ("rise", "fall", "duty", "high", "low")
EDGES = {"rise": ("rising",), "fall": ("falling",), "duty": ("rising", "falling", "second rising"), "high": (), "low": ()}


def settling(t, v, windows, settle_volts=5e-3):
    """Reasons the level windows are not settled, empty when they are."""
    t, v = _waveform(t, v)
    if not settle_volts > 0:
        raise MetricError(f"the settling limit must be positive, got {settle_volts:g} V")
    _inside(t, windows.high, "high level")
    _inside(t, windows.low, "low level")
    reasons = []
    for (start, stop), name in ((windows.high, "high"), (windows.low, "low")):
        # Take the final value at the window end. The next edge crosses 50 % at the end of the half period when
        # the rise and fall delays match.
        final = float(np.interp(stop, t, v))
        deviation = float(np.abs(_span(t, v, start, stop)[1] - final).max())
        if deviation > settle_volts:
            reasons.append(f"{name} level strays {deviation * 1e3:.1f} mV from its final value {final:.4g} V "
                           f"inside its window ({SETTLING} {settle_volts * 1e3:g} mV)")
    return reasons


def edge_spans(t, windows):
    """{edge: (start, stop)} from the stimulus edge to the start of the level window after it."""
    edge, half, delay = windows.edge, windows.half, windows.delay
    return {"rising": (edge, windows.high[0]), "falling": (edge + half, windows.low[0]),
            "second rising": (edge + 2 * half, min(edge + 2 * half + delay + half / 3, float(t[-1])))}


def crossing_count(t, v, level, start, stop):
    above = _span(t, v, start, stop)[1] >= level
    return int(np.count_nonzero(above[1:] != above[:-1]))


def well_posed(t, v, windows, metrics, shift=0.01, limit=0.05):
    """{metric: reasons it is ill-posed}, with shift a fraction of the swing and limit a fraction of the edge time."""
    t, v = _waveform(t, v)
    if not 0 < shift < 0.2:
        raise MetricError(f"the threshold shift must lie between 0 and 0.2 of the swing, got {shift:g}")
    if not limit > 0:
        raise MetricError(f"the crossing movement limit must be positive, got {limit:g}")
    edge, half = windows.edge, windows.half
    spans = edge_spans(t, windows)
    crossings = (
        ("20 % rising", "rising", 0.2, edge, metrics.t20r),
        ("50 % rising", "rising", 0.5, edge, metrics.t50r),
        ("80 % rising", "rising", 0.8, metrics.t20r, metrics.t80r),
        ("80 % falling", "falling", 0.8, edge + half, metrics.t80f),
        ("50 % falling", "falling", 0.5, edge + half, metrics.t50f),
        ("20 % falling", "falling", 0.2, metrics.t80f, metrics.t20f),
        ("50 % second rising", "second rising", 0.5, edge + 2 * half, metrics.t50r2),
    )
    by_edge = {name: [] for name in spans}
    for name, which, fraction, start, nominal in crossings:
        rising = which != "falling"
        edge_name, edge_time = ("rise", metrics.rise) if rising else ("fall", metrics.fall)
        level = metrics.low + fraction * metrics.swing
        count = crossing_count(t, v, level, *spans[which])
        if count > 1:
            by_edge[which].append(f"{name} threshold is crossed {count} times within the {which} edge")
            continue
        movement = 0.0
        for offset in (shift, -shift):
            try:
                moved = _crossing(t, v, level + offset * metrics.swing, start, rising, name)
            except MetricError:
                by_edge[which].append(f"{name} crossing has no counterpart at {(fraction + offset) * 100:g} % of the swing")
                break
            movement = max(movement, abs(moved - nominal))
        else:
            if movement >= limit * edge_time:
                by_edge[which].append(f"{name} crossing moves {movement / edge_time * 100:.1f} % of the {edge_name} time "
                                      f"for a {shift * 100:g} % threshold shift")
    return {metric: [reason for which in EDGES[metric] for reason in by_edge[which]] for metric in METRICS}


def worst(values):
    """(key, value) of the largest magnitude, the first one on a tie."""
    if not values:
        raise MetricError("there is no value to pick the worst of")
    best_key, best_value = None, None
    for key, value in values.items():
        if math.isnan(value):
            raise MetricError(f"{key} is NaN")
        if best_key is None or abs(value) > abs(best_value):
            best_key, best_value = key, value
    return best_key, best_value
