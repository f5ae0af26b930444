import re
from dataclasses import dataclass

import numpy as np

from . import IscorrError


@dataclass
class Column:
    """One column of a model, with typ in place of NA as the IBIS specification says."""

    pulldown: tuple
    pullup: tuple
    gnd_clamp: tuple
    power_clamp: tuple
    c_comp: float
    vcc: float
    rising: list
    falling: list
    ramp: tuple = None


def _table(table, column, what):
    if table is None:
        return None
    values = table.column(column)
    if not np.isfinite(values).any():
        values = table.typ
    keep = np.isfinite(values)
    if keep.sum() < 2:
        raise IscorrError(f"{what} has fewer than two values in column {column}")
    return np.asarray(table.x)[keep], np.asarray(values)[keep]


def _value(table, column, what):
    if table is None:
        return None
    value = table.get(column)
    if value is None or not np.isfinite(value):
        value = table.get("typ")
    if value is None or not np.isfinite(value):
        raise IscorrError(f"{what} has no value in column {column} or typ")
    return float(value)


def column(model, name, c_comp):
    """c_comp is the corner's C_comp, chosen by the caller."""
    vcc = _value(model.pullup_reference or model.voltage_range, name, f"{model.name} [Voltage Range]")
    waves = {"rising": [], "falling": []}
    for edge in waves:
        for wave in getattr(model, edge):
            if any((wave.l_fixture, wave.r_dut, wave.l_dut, wave.c_dut)):
                raise IscorrError(f"{model.name}: [{edge.title()} Waveform] with L_fixture, R_dut, L_dut or C_dut is not supported yet")
            t, v = _table(wave.table, name, f"{model.name} [{edge.title()} Waveform]")
            waves[edge].append((wave.r_fixture, wave.fixture_voltage(name), wave.c_fixture, t, v))
    ramp = None
    if model.ramp is not None:
        ramp = (model.ramp.rising.get(name) or model.ramp.rising.get("typ"), model.ramp.falling.get(name) or model.ramp.falling.get("typ"))
    return Column(_table(model.pulldown, name, f"{model.name} [Pulldown]"), _table(model.pullup, name, f"{model.name} [Pullup]"),
                  _table(model.gnd_clamp, name, f"{model.name} [GND Clamp]"), _table(model.power_clamp, name, f"{model.name} [POWER Clamp]"),
                  c_comp, vcc, waves["rising"], waves["falling"], ramp)


def _current(table, x):
    if table is None:
        return np.zeros_like(x)
    return np.interp(x, *table) + _extrapolation(table, x)


def _extrapolation(table, x):
    """Linear beyond the table ends, as ngspice's pwl() goes on and np.interp does not."""
    xs, ys = table
    below = np.where(x < xs[0], (x - xs[0]) * (ys[1] - ys[0]) / (xs[1] - xs[0]), 0.0)
    above = np.where(x > xs[-1], (x - xs[-1]) * (ys[-1] - ys[-2]) / (xs[-1] - xs[-2]), 0.0)
    return below + above


def clamp_current(col, v):
    return _current(col.gnd_clamp, v) + _current(col.power_clamp, col.vcc - v)


def switching(col):
    """({edge: (t, Ku, Kd)}, the method used)."""
    result, methods = {}, set()
    for edge in ("rising", "falling"):
        waves = getattr(col, edge)
        if len(waves) >= 2:
            result[edge] = _solve_two(col, waves[:2], edge)
            methods.add("two waveforms per edge")
        elif len(waves) == 1:
            result[edge] = _solve_one(col, waves[0], edge)
            methods.add("one waveform per edge with Ku + Kd = 1")
        elif col.ramp and col.ramp[0 if edge == "rising" else 1]:
            dv, dt = col.ramp[0 if edge == "rising" else 1]
            # the ramp's dt spans 20 % to 80 %, and the whole edge starts at t = 0, since [Ramp] gives no delay
            full = dt / 0.6
            t = np.array([0.0, full])
            on = np.array([0.0, 1.0]) if edge == "rising" else np.array([1.0, 0.0])
            result[edge] = (t, on, 1 - on)
            methods.add("[Ramp] alone, linear Ku and Kd")
        else:
            raise IscorrError(f"the model has neither a {edge} waveform nor [Ramp], so it cannot be played back")
    return result, ", ".join(sorted(methods))


def _grid(waves):
    times = np.unique(np.concatenate([wave[3] for wave in waves]))
    return times[times <= min(wave[3][-1] for wave in waves)]


def _fixture_current(wave, t):
    r_fixture, v_fixture, c_fixture, times, volts = wave
    v = np.interp(t, times, volts)
    slope = np.gradient(v, t)
    return v, slope, (v_fixture - v) / r_fixture - c_fixture * slope


def _solve_two(col, waves, edge):
    t = _grid(waves)
    rows = []
    for wave in waves:
        v, slope, into = _fixture_current(wave, t)
        rhs = into - clamp_current(col, v) - col.c_comp * slope
        rows.append((_current(col.pullup, col.vcc - v), _current(col.pulldown, v), rhs))
    (a, b, e), (c, d, f) = rows
    determinant = a * d - b * c
    scale = np.maximum(np.abs(a * d), np.abs(b * c))
    if np.any(np.abs(determinant) <= 1e-9 * scale) or np.any(scale == 0):
        raise IscorrError(f"the {edge} waveforms do not determine Ku and Kd: the two fixtures give the same equation")
    ku = (e * d - b * f) / determinant
    kd = (a * f - e * c) / determinant
    return t, ku, kd


def _solve_one(col, wave, edge):
    t = wave[3]
    v, slope, into = _fixture_current(wave, t)
    up, down = _current(col.pullup, col.vcc - v), _current(col.pulldown, v)
    rhs = into - clamp_current(col, v) - col.c_comp * slope
    if np.any(up == down):
        raise IscorrError(f"the {edge} waveform does not determine Ku: pull-up and pull-down carry the same current")
    ku = (rhs - down) / (up - down)
    return t, ku, 1 - ku


def _pairs(xs, ys):
    return ", ".join(f"{x:.9g}, {y:.9g}" for x, y in zip(xs, ys))


def _wrap(text, width=200):
    words, lines, line = text.split(" "), [], ""
    for word in words:
        if len(line) + len(word) > width:
            lines.append(line)
            line = "+ "
        line += word + " "
    lines.append(line)
    return "\n".join(lines).rstrip()


def subcircuit(col, name="iscorr_model"):
    lines = [f".subckt {name} pad ku kd"]
    if col.pulldown:
        lines.append(_wrap(f"bpulldown pad 0 i = v(kd) * pwl(v(pad), {_pairs(*col.pulldown)})"))
    if col.pullup:
        lines.append(_wrap(f"bpullup pad 0 i = v(ku) * pwl({col.vcc:.9g} - v(pad), {_pairs(*col.pullup)})"))
    if col.gnd_clamp:
        lines.append(_wrap(f"bgndclamp pad 0 i = pwl(v(pad), {_pairs(*col.gnd_clamp)})"))
    if col.power_clamp:
        lines.append(_wrap(f"bpowerclamp pad 0 i = pwl({col.vcc:.9g} - v(pad), {_pairs(*col.power_clamp)})"))
    lines.append(f"ccomp pad 0 {col.c_comp:.9g}")
    lines.append(f".ends {name}")
    return "\n".join(lines)


def join_edges(segments, events, stop):
    """(times, *signals) of the segments {edge: (t, *signals)} laid at the events, each cut where the next starts,
    opening on the final state of the opposite edge."""
    first = events[0][1]
    before = segments["falling" if first == "rising" else "rising"]
    times, signals = [0.0], [[values[-1]] for values in before[1:]]
    for index, (at, edge) in enumerate(events):
        until = events[index + 1][0] if index + 1 < len(events) else stop
        t, *values = segments[edge]
        inside = at + t < until
        times += list(at + t[inside])
        for signal, value in zip(signals, values):
            signal += list(value[inside])
    times = np.array(times)
    keep = np.concatenate([[True], np.diff(times) > 1e-15])
    return (times[keep], *(np.array(signal)[keep] for signal in signals))


def coefficients(solved, events, stop):
    """PWL text of Ku and Kd for the events [(time, 'rising' or 'falling')]."""
    times, ku, kd = join_edges(solved, events, stop)
    return _wrap(_pairs(times, ku).replace(",", "")), _wrap(_pairs(times, kd).replace(",", ""))


def stimulus(events, vdd, edge_time, stop):
    """PWL text of c2p with a ramp of edge_time at each event."""
    level = 0.0 if events[0][1] == "rising" else vdd
    points = [(0.0, level)]
    for at, edge in events:
        target = vdd if edge == "rising" else 0.0
        points += [(at, level), (at + edge_time, target)]
        level = target
    points.append((stop, level))
    return " ".join(f"{t:.9g} {v:.9g}" for t, v in points)


def line_delay(text):
    """The shortest TD of the network's transmission lines in seconds, or None without a line."""
    found = [_number(match) for match in re.findall(r"(?im)^t\S*\s.*?\btd\s*=\s*(\S+)", text)]
    return min(found) if found else None


SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


def _number(word):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*", word.lower())
    if not match:
        raise IscorrError(f"cannot read the number {word} in the network file")
    return float(match[1]) * SUFFIX.get(match[2], 1.0)
