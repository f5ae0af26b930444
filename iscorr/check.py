import json
import math
import re
from dataclasses import dataclass, field
from pathlib import Path
from types import SimpleNamespace

import numpy as np

from . import IscorrError, extract, kit, metrics, playback
from .spice import Profile, SimulationError, stop_reason

FIRST_EDGE = 2e-9
FIRST_HALF = 20e-9
HALF_DOUBLINGS = 6
EDGE_SAMPLES = 20
STEP_HALVINGS = 6
REFERENCE_HALVINGS = 4
NUDGES = 3
NUDGE = 0.9
REFERENCE_TIMING = 0.005
REFERENCE_LEVEL = 1e-3
MAX_STEP = 0.2e-9
STEP_SKEW = 0.93
SEARCH_STEP = 1e-9
COARSE_RATIO = 16
SPAN_MARGIN = 0.1
PARTNER_SHARE = 0.25
SETTLE_BAND = 0.1
NETWORK = re.compile(r"(?im)^\.subckt\s+network\s+pad\s+probe\s*$")
TABLES = {"pulldown": ("low", False), "pullup": ("high", True), "gnd_clamp": ("off", False), "power_clamp": ("off", True)}
CCOMP_FLOOR = 10e-15
CCOMP_SHARE = 0.05


def read_network(path):
    path = Path(path)
    if not path.is_file():
        raise IscorrError(f"the network file {path} does not exist")
    text = path.read_text()
    if not NETWORK.search(text):
        raise IscorrError(f"the network file {path} has no subcircuit 'network pad probe'")
    return text


GROUND = ("0", "gnd")


def _elements(text):
    """(name, nodes, parameters) of each element line of the network subcircuit, continuation lines joined."""
    body = re.search(r"(?ims)^\.subckt\s+network\s+pad\s+probe\s*$(.*?)^\.ends\b", text)
    if not body:
        raise IscorrError("no '.ends' closes the subcircuit 'network pad probe'")
    lines = []
    for line in body[1].splitlines():
        line = line.split(";", 1)[0].split("$ ", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    found = []
    for line in lines:
        words = line.replace(" = ", "=").split()
        if words[0].startswith("."):
            found.append((words[0], [], {}))
            continue
        nodes = [word.lower() for word in words[1:] if "=" not in word]
        parameters = {key.lower(): value for key, value in (word.split("=", 1) for word in words[1:] if "=" in word)}
        found.append((words[0].lower(), nodes, parameters))
    return found


def network_form(text):
    """(series ohm, Zo ohm, Td s, probe F), or a refusal that names the element outside the form."""
    resistors, lines, capacitors = [], [], []
    elements = _elements(text)
    for name, nodes, _ in elements:
        if name[0] == "r" and len(nodes) >= 3 and "probe" in nodes[:2]:
            raise IscorrError(f"{name} is a DC path at the far end")
    for name, nodes, parameters in elements:
        if name[0] == "r" and len(nodes) >= 3:
            resistors.append((name, nodes[:2], nodes[2]))
        elif name[0] == "t" and len(nodes) == 4:
            lines.append((name, nodes, parameters))
        elif name[0] == "c" and len(nodes) >= 3:
            capacitors.append((name, nodes[:2], nodes[2]))
        else:
            raise IscorrError(f"{name} is no element of the form (series resistor, lossless line, probe capacitance)")
    if len(lines) != 1:
        raise IscorrError(f"the form has one lossless line, this network has {len(lines)}")
    name, (near, near_return, far, far_return), parameters = lines[0]
    if far != "probe" or near_return not in GROUND or far_return not in GROUND:
        raise IscorrError(f"{name} must run from the series resistor or pad to probe, with both returns at ground")
    if "z0" not in parameters or "td" not in parameters:
        raise IscorrError(f"{name} needs z0 and td")
    series = 0.0
    if near == "pad":
        if resistors:
            raise IscorrError(f"{resistors[0][0]} is outside the form: the line starts at pad")
    else:
        if len(resistors) != 1 or sorted(resistors[0][1]) != sorted(["pad", near]):
            raise IscorrError(f"the form has one series resistor from pad to {near}, this network has "
                              f"{', '.join(resistor[0] for resistor in resistors) or 'none'}")
        series = playback._number(resistors[0][2])
    if len(capacitors) != 1 or sorted(capacitors[0][1]) not in (["0", "probe"], ["gnd", "probe"]):
        raise IscorrError(f"the form has one capacitance from probe to ground, this network has "
                          f"{', '.join(capacitor[0] for capacitor in capacitors) or 'none'}")
    return series, playback._number(parameters["z0"]), playback._number(parameters["td"]), playback._number(capacitors[0][2])


def _distinct(paths):
    stems = [path.stem for path in paths]
    if len(set(stems)) != len(stems):
        raise IscorrError(f"two network files share a name: {', '.join(sorted({stem for stem in stems if stems.count(stem) > 1}))}")
    return paths


def networks(given=None, folder=None):
    """The networks of a check: the given files in any form, or else the gate's list, where every file must have
    the specification's form."""
    if given:
        paths = [Path(path) for path in given]
        for path in paths:
            read_network(path)
        return _distinct(paths)
    folder = Path(folder) if folder else kit.ROOT / "tests" / "cases"
    paths = sorted(folder.glob("*.cir"))
    if not paths:
        raise IscorrError(f"no network file: give --net or add one to {folder}/")
    for path in paths:
        try:
            network_form(read_network(path))
        except IscorrError as error:
            raise IscorrError(f"{path} is not of the specification's network form, so it cannot be a check point of the gate: "
                              f"{error}; a network with a DC path at the far end belongs in {folder / 'terminations'}/") from None
    return _distinct(paths)


def study_networks(folder=None):
    """The termination study: networks with a DC path at the far end, run after the gate and never gated."""
    folder = Path(folder) if folder else kit.ROOT / "tests" / "cases" / "terminations"
    paths = sorted(folder.glob("*.cir"))
    if not paths:
        raise IscorrError(f"the termination study has no network in {folder}/")
    for path in paths:
        text = read_network(path)
        try:
            network_form(text)
        except IscorrError:
            continue
        raise IscorrError(f"{path} has the specification's network form, so it belongs to the gate in {folder.parent}/")
    return _distinct(paths)


ERROR_KEYS = {"rise": "rise_pct", "fall": "fall_pct", "duty": "duty_pct", "high": "high_mv", "low": "low_mv"}


class TransistorFailure(IscorrError):
    """A transistor waveform that cannot be measured; it fails the check of its pad and corner."""


@dataclass
class Point:
    network: str
    half: float = None
    step: float = None
    ill_posed: dict = field(default_factory=dict)
    transistor: object = None
    model: object = None
    errors: dict = None
    levels: tuple = None
    failure: str = ""
    moved: dict = field(default_factory=dict)
    tries: list = field(default_factory=list)

    def well_posed(self, metric):
        return not self.ill_posed.get(metric)


def iv_midpoints(bench, col):
    """Each table's worst error at the midpoints between its rows, against fresh DC sweeps, in % of its full scale."""
    wanted = {}
    for name, (state, referenced) in TABLES.items():
        table = getattr(col, name)
        if table is None:
            continue
        x, y = table
        middles = (x[:-1] + x[1:]) / 2
        pad = col.vcc - middles if referenced else middles
        low, high = bench.sweep_range()
        inside = (pad >= low) & (pad <= high)
        wanted[name] = (middles[inside], pad[inside], x, y)
    states = {"low": [], "high": [], "off": []}
    for name, (middles, pad, _, _) in wanted.items():
        states[TABLES[name][0]].append(pad)
        if TABLES[name][0] != "off":
            states["off"].append(pad)
    swept = {}
    for state, lists in states.items():
        if lists:
            voltages = np.unique(np.round(np.concatenate(lists), 9))
            swept[state] = bench.iv_points(state, voltages)
    result = {}
    for name, (middles, pad, x, y) in wanted.items():
        state = TABLES[name][0]

        def at(state, key, volts=pad):
            sweep = swept[state]
            return np.interp(np.round(volts, 9), sweep["v"], sweep[key])

        if name == "gnd_clamp":
            fresh = at("off", "gnd")
        elif name == "power_clamp":
            fresh = at("off", "power")
        else:
            fresh = at(state, "pad") - at("off", "pad")
        table = np.interp(middles, x, y)
        scale = float(np.max(np.abs(y)))
        if scale == 0:
            raise IscorrError(f"the {name} table holds only zeros")
        errors = np.abs(table - fresh) / scale * 100
        worst = int(np.argmax(errors))
        result[name] = {"points": len(middles), "error_pct": float(errors[worst]), "at": float(middles[worst]),
                        "table": float(table[worst]), "fresh": float(fresh[worst]), "scale": scale}
    return result


def ccomp_score(model_value, measured):
    return abs(model_value - measured) / max(CCOMP_SHARE * measured, CCOMP_FLOOR) * 100


def edge_samples(t, found):
    """The fewest time points inside the 20 % to 80 % part of either edge."""
    rising = np.count_nonzero((t >= found.t20r) & (t <= found.t80r))
    falling = np.count_nonzero((t >= found.t80f) & (t <= found.t20f))
    return min(rising, falling)


def first_step(delay):
    # Skewed so that no step divides the line delay: time points a rounding error away from the line's breakpoints
    # stop ngspice or keep it from returning (sg13g2_IOPadOut16mA at fast on r60_z60_td50p_c20 at 2.5 ps).
    return (min(MAX_STEP, delay / 5) if delay else MAX_STEP) * STEP_SKEW


def coarse_step(step, line):
    # A maximum step longer than the line delay stops the lossless line with 'Timestep too small'
    # (sg13g2_IOPadOut4mA at slow on heavy_load, 0.2 ns line, at 0.25 ns), so no step passes the shortest delay.
    return max(step, min(COARSE_RATIO * step, line * STEP_SKEW if line else math.inf))


def shorter_settles(run, windows, half):
    """Whether a run at twice half shows both level windows of half settled: the high one lies before the falling
    edge, where both runs are the same, and the low one is read after the run's own falling edge."""
    shift = windows.half - half
    shorter = metrics.Windows(windows.edge, half, windows.delay)
    moved = SimpleNamespace(high=shorter.high, low=tuple(at + shift for at in shorter.low))
    try:
        return not metrics.settling(run[0], run[1], moved)
    except metrics.MetricError:
        return False


def profile_for(events, half, delay, step, line=None, settle=None):
    """A fine step from each stimulus edge to a reach past the start of its level window, or to settle after the
    edge where that comes first, and a coarse one elsewhere."""
    length = span_length(half, delay, step, line, settle)
    return Profile(step, coarse_step(step, line), [(at, at + length) for at, _ in events])


def span_length(half, delay, step, line=None, settle=None):
    reach = half / 3 + delay * (1 + SPAN_MARGIN) + coarse_step(step, line)
    return reach if settle is None else min(reach, settle)


def edge_levels(windows, high, low, stop=math.inf):
    """(name, stimulus edge, start of the level window after it, level it goes to) of the three edges of a run."""
    edge, half = windows.edge, windows.half
    return (("rising", edge, windows.high[0], high), ("falling", edge + half, windows.low[0], low),
            ("second rising", edge + 2 * half, min(edge + 2 * half + windows.delay + half / 3, stop), high))


def settle_time(t, v, windows, band):
    """The longest time from the rising or the falling stimulus edge to the first time point after which the waveform
    stays within band times the swing of the level it goes to, up to the start of that level window."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    high, low = metrics.levels(t, v, windows)
    swing = high - low
    if not swing > 0:
        raise metrics.MetricError(f"the high level {high:.4g} V is not above the low level {low:.4g} V")
    longest = 0.0
    for _, start, stop, level in edge_levels(windows, high, low)[:2]:
        inside = (t >= start) & (t <= stop)
        times, away = t[inside], np.abs(v[inside] - level) > band * swing
        if not away.any():
            continue
        last = int(np.nonzero(away)[0][-1])
        longest = max(longest, times[min(last + 1, len(times) - 1)] - start)
    return longest


def strays(t, v, windows, found, length, band):
    """Edges whose waveform leaves band times the swing of its level between the end of a fine span of length and
    the start of the level window, where a coarse step could hide a crossing."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    found_edges = []
    for name, start, stop, level in edge_levels(windows, found.high, found.low, float(t[-1])):
        inside = (t >= start + length) & (t <= stop)
        if inside.any() and np.abs(v[inside] - level).max() > band * found.swing:
            found_edges.append(name)
    return found_edges


def run_point(bench, col, solved, path, events_for, edge_time):
    """The check point of one network; solved is the coefficients, or the reason they could not be solved."""
    text = read_network(path)
    delay = playback.line_delay(text)
    step = first_step(delay)
    enable = "vc2p_en c2p_en 0 {vdd}" if "c2p_en" in bench.ports else ""
    point = Point(Path(path).stem)
    network_file = Path(path).resolve()
    written = playback.stimulus(events_for(FIRST_HALF), bench.corner.vdd, edge_time, FIRST_EDGE + 2.5 * FIRST_HALF)

    def transistor(half, step, reach=None, settle=None):
        """A run at a uniform maximum step up to the second rising edge, or with reach, the delay that the profile's
        spans allow for, a run through the second rising edge."""
        events = events_for(half)
        stop = FIRST_EDGE + (2.5 * half if reach is not None else 2 * half + step)
        profile = None if reach is None else profile_for(events, half, reach, step, delay, settle)
        largest = step if profile is None else profile.coarse
        analysis = [f"tran {step / 10:.4g} {stop:.6g} 0 {largest:.4g}"]
        steps = {} if profile is None else {"profile": profile}
        # Every run of the point shares one deck text, whose stimulus is that of the first half period, and alters the
        # stimulus to its own, so that ngspice reads the pad once a point. An altered stimulus gives the same waveform
        # as a deck that holds it. The stimulus runs to the fine runs' stop even in a shorter search run.
        clock = playback.stimulus(events, bench.corner.vdd, edge_time, FIRST_EDGE + 2.5 * half)
        vectors = bench.run("playback_transistor.sp", [f"alter @vc2p[pwl] = [ {clock} ]", *analysis], ["time", "probe"],
                            f"on {point.network} with half period {half * 1e9:g} ns", network=point.network,
                            network_file=network_file, stimulus=written, enable=enable, ports=" ".join(bench.ports), **steps)
        return vectors["time"], vectors["probe"], events, stop, analysis, profile

    def failure(problem):
        return TransistorFailure(f"{bench.pad} at {bench.corner.name} on {point.network}: the transistor waveform {problem}")

    def tried(deck, half, step, why, run):
        """The run, or None where its deck stopped or was halted; every try is recorded on the point."""
        try:
            found = run()
        except SimulationError as error:
            reason = stop_reason(error)
            if reason is None:
                raise
            point.tries.append({"deck": deck, "half": half, "step": step, "why": why, "outcome": reason} | cost(getattr(bench, "session", None)))
            return None
        point.tries.append({"deck": deck, "half": half, "step": step, "why": why, "outcome": "ran"} | cost(getattr(bench, "session", None), found, half))
        return found

    def attempt(half, step, why, reach=None, settle=None):
        # a stop falls where a breakpoint of the line lies a rounding error from another, and another step parts them
        outcomes = []
        for nudge in range(NUDGES + 1):
            reason = why if nudge == 0 else f"nudge {nudge} after the transistor deck"
            found = tried("transistor", half, step, reason, lambda: transistor(half, step, reach, settle))
            if found is not None:
                return found, step
            outcomes.append(f"at {step * 1e12:.4g} ps it {point.tries[-1]['outcome']}")
            step *= NUDGE
        raise failure(f"cannot be simulated at {NUDGES + 1} steps: {'; '.join(outcomes)}")

    def settled(run, half):
        """(windows, reasons the level windows are not settled) of a run."""
        try:
            windows = metrics.windows(run[0], run[1], FIRST_EDGE, half)
            return windows, metrics.settling(run[0], run[1], windows)
        except metrics.MetricError as error:
            return None, [str(error)]

    # The settling search runs at a coarse uniform step, since only its level windows count, and quadruples the half
    # period. Its last run gives the half period and the delay that places the fine spans.
    half, doublings, coarse = FIRST_HALF, 0, min(SEARCH_STEP * STEP_SKEW, delay * STEP_SKEW if delay else math.inf)
    while True:
        try:
            search, _ = attempt(half, coarse, "settling search" if doublings == 0 else "settling search, half period quadrupled")
        except TransistorFailure:
            # The lines' breakpoints can hold a coarse run to steps so short that it passes its ceiling at every
            # nudge (sg13g2_IOPadOut4mA at fast on thevenin_midrail at 930 ps). The fine stage then finds the half
            # period itself, doubling from the start with the fine step everywhere.
            half, doublings, windows, unsettled = FIRST_HALF, 0, None, True
            break
        windows, unsettled = settled(search, half)
        if not unsettled:
            if doublings and shorter_settles(search, windows, half / 2):
                half, doublings = half / 2, doublings - 1
            break
        if doublings == HALF_DOUBLINGS:
            break
        times = min(2, HALF_DOUBLINGS - doublings)
        half, doublings = half * 2 ** times, doublings + times
    reach = windows.delay if windows is not None else half

    # The fine span of each edge ends two search steps after the search run stays within half the settle band of
    # its level. The reference must then stay within the whole band up to its level window, or the spans run to the
    # level windows: no threshold that the metrics read, shifted thresholds included, lies within 19 % of the swing
    # of a level, so no crossing can fall under the coarse step.
    settle = None
    if not unsettled:
        try:
            settle = settle_time(search[0], search[1], windows, SETTLE_BAND / 2) + 2 * coarse
        except metrics.MetricError:
            settle = None

    why = "first fine step"
    while True:
        halvings, previous = 0, None
        while True:
            reference_run, step = attempt(half, step, why, reach, settle)
            t, reference = reference_run[0], reference_run[1]
            windows, unsettled = settled(reference_run, half)
            if unsettled:
                if doublings == HALF_DOUBLINGS:
                    raise failure(f"is not settled after {HALF_DOUBLINGS} doublings of the half period "
                                  f"({half * 1e9:g} ns): {'; '.join(unsettled)}")
                half, doublings, why, previous = half * 2, doublings + 1, "half period doubled", None
                continue
            if windows.delay > reach * (1 + SPAN_MARGIN):
                reach, why, previous = windows.delay, "spans widened", None
                continue
            try:
                found = metrics.measure(t, reference, windows)
            except metrics.MetricError as error:
                raise failure(f"cannot be measured: {error}") from None
            # ngspice sets no breakpoint where a delayed edge reaches the far end of a line, so a step that suits the
            # line can still leave a fast far-end edge with a handful of points
            samples = edge_samples(t, found)
            if samples < EDGE_SAMPLES:
                if halvings == STEP_HALVINGS:
                    raise failure(f"has an edge of {samples} time points after {STEP_HALVINGS} halvings of the step "
                                  f"({step * 1e12:.4g} ps); {EDGE_SAMPLES} are needed")
                step, halvings, why, previous = step / 2, halvings + 1, "edge points", (step, found)
                continue
            break

        # The first run at twice the step, where the edge points called for no halving, or else the last halving's run,
        # shows whether this step has converged. Only where it has not does the step halve further.
        ill = metrics.well_posed(t, reference, windows, found)
        partner = None
        if previous is not None and abs(previous[0] - 2 * step) <= 1e-9 * step:
            partner = previous[1]
        else:
            try:
                coarser, _ = attempt(half, 2 * step, "convergence partner", reach, settle)
                coarser_windows = metrics.windows(coarser[0], coarser[1], FIRST_EDGE, half)
                partner = metrics.measure(coarser[0], coarser[1], coarser_windows)
            except (TransistorFailure, metrics.MetricError):
                partner = None
        moved = reference_movement(partner, found, ill) if partner is not None else None
        # The edge-point rule alone leaves some references unconverged: at a 0.2 ns step the rise time of
        # sg13g2_IOPadOut16mA at typ into thevenin_midrail reads 8 % long. Halve until the reference stops moving. The
        # partner at twice the step must show a quarter of the tolerance, since convergence need not be monotonic: on
        # tline_probe at slow sg13g2_IOPadOut4mA moved its fall time by 0.17 % from 372 ps to 186 ps and by more than
        # 0.5 % from 186 ps to 93 ps.
        for converging in range(REFERENCE_HALVINGS + 1):
            if moved is not None and not still_moving(moved, PARTNER_SHARE if converging == 0 else 1.0):
                break
            if converging == REFERENCE_HALVINGS:
                raise failure(f"still moves after {REFERENCE_HALVINGS} halvings of the step ({step * 1e12:.4g} ps): "
                              + "; ".join(f"{name} by {value:.4g}" for name, value in moved.items()))
            finer, finer_step = attempt(half, step / 2, "convergence", reach, settle)
            try:
                finer_windows = metrics.windows(finer[0], finer[1], FIRST_EDGE, half)
                finer_found = metrics.measure(finer[0], finer[1], finer_windows)
            except metrics.MetricError as error:
                raise failure(f"cannot be measured at a step of {finer_step * 1e12:.4g} ps: {error}") from None
            ill = metrics.well_posed(finer[0], finer[1], finer_windows, finer_found)
            moved = reference_movement(found, finer_found, ill)
            step = finer_step
            reference_run = finer
            t, reference = finer[0], finer[1]
            windows, found = finer_windows, finer_found
        if settle is not None and strays(t, reference, windows, found, span_length(half, reach, step, delay, settle), SETTLE_BAND):
            settle, why = None, "spans widened"
            continue
        break
    point.half, point.step, point.transistor, point.moved = half, step, found, moved
    point.ill_posed = metrics.well_posed(t, reference, windows, found)
    point.errors = dict.fromkeys(ERROR_KEYS.values(), math.nan)
    if isinstance(solved, str):
        point.failure = f"model: {solved}"
        return point

    # The model deck takes the spans to the level windows whatever the reference took, since it costs little and its
    # waveform need not settle where the pad's does.
    def behavioural(events, stop, analysis, profile):
        ku, kd = playback.coefficients(solved, events, stop)
        steps = {} if profile is None else {"profile": profile_for(events, half, reach, profile.fine, delay)}
        return bench.run("playback_model.sp", analysis, ["time", "probe"], f"model on {point.network} with half period {half * 1e9:g} ns",
                         header="", model=bench.pad, column=bench.corner.column, network=point.network, iovdd=f"{bench.corner.iovdd:g}",
                         network_file=network_file, behavioural=playback.subcircuit(col), ku=ku, kd=kd, **steps)

    # A deck can stop or hang at one step alone, so both decks run again at the nudged steps. The nudged steps are
    # finer than the converged one, so the reference stays converged; the model's figures come from the step at
    # which both decks ran. A nudged transistor run takes the spans to the level windows, since no check of the
    # settle band follows it.
    outcomes, shared, why = [], step, "converged step"
    for nudge in range(NUDGES + 1):
        if nudge:
            shared, why = shared * NUDGE, f"nudge {nudge} after the model deck"
            nudged = tried("transistor", half, shared, why, lambda: transistor(half, shared, reach))
            if nudged is None:
                outcomes.append(f"at {shared * 1e12:.4g} ps the transistor deck {point.tries[-1]['outcome']}")
                continue
            try:
                nudged_windows = metrics.windows(nudged[0], nudged[1], FIRST_EDGE, half)
                run = (*nudged, nudged_windows, metrics.measure(nudged[0], nudged[1], nudged_windows))
            except metrics.MetricError as error:
                raise failure(f"cannot be measured at a step of {shared * 1e12:.4g} ps: {error}") from None
        else:
            run = (*reference_run, windows, found)
        try:
            vectors = tried("model", half, shared, why, lambda: behavioural(*run[2:6]))
        except SimulationError as error:
            point.failure = f"model deck: {error}"
            return point
        if vectors is not None:
            break
        outcomes.append(f"at {shared * 1e12:.4g} ps the model deck {point.tries[-1]['outcome']}")
    else:
        point.failure = f"model deck: stops or is halted at every step at which the transistor deck runs: {'; '.join(outcomes)}"
        return point
    if nudge:
        t, reference, _, _, _, _, windows, found = run
        point.step, point.transistor = shared, found
        point.ill_posed = metrics.well_posed(t, reference, windows, found)
    t_model, model = vectors["time"], vectors["probe"]
    try:
        point.levels = high, low = metrics.levels(t_model, model, windows)
        point.errors.update(high_mv=(high - point.transistor.high) * 1e3, low_mv=(low - point.transistor.low) * 1e3)
        point.model = metrics.measure(t_model, model, windows)
        point.errors = metrics.errors(point.transistor, point.model)
    except metrics.MetricError as error:
        point.failure = f"model waveform: {error}"
    return point


def settled_points(t, edges, half, delay):
    """Time points outside every span from a stimulus edge to the start of its level window."""
    t = np.asarray(t)
    inside = np.zeros(t.shape, dtype=bool)
    for edge in edges:
        inside |= (t >= edge) & (t < edge + delay + half / 3)
    return int(np.count_nonzero(~inside & (t >= edges[0])))


def cost(session, found=None, half=None):
    """Time points, ngspice's own analysis seconds and wall seconds of the session's last analysis, and for a
    transistor run the time points in its settled stretches."""
    if session is None or not session.analyses:
        return {}
    record = session.analyses[-1]
    entry = {key: record[key] for key in ("points", "seconds", "wall", "cached") if key in record}
    if isinstance(found, tuple):
        t, v, events = found[0], found[1], found[2]
        try:
            delay = metrics.delay(t, v, FIRST_EDGE, half)
        except metrics.MetricError:
            return entry
        entry["settled_points"] = settled_points(t, [at for at, _ in events], half, delay)
    return entry


def still_moving(moved, share=1.0):
    return any(value >= share * (REFERENCE_LEVEL if name in ("high", "low") else REFERENCE_TIMING) for name, value in moved.items())


def reference_movement(coarse, fine, ill_posed):
    """How far each well-posed metric of the transistor moved between two steps: relative for the edges and the
    duty cycle, in volts for the levels."""
    moved = {}
    for name in ("high", "low"):
        moved[name] = abs(getattr(fine, name) - getattr(coarse, name))
    for name in ("rise", "fall", "duty"):
        if not ill_posed.get(name):
            moved[name] = abs(getattr(fine, name) - getattr(coarse, name)) / abs(getattr(fine, name))
    return moved


def ccomp_for_corner(model, column, measure_all):
    """C_comp of this corner: from [C Comp Corner], or else paired by rank with the transistor's values."""
    if model.c_comp_corner:
        value = model.c_comp_corner.get(column)
        if value is None or not np.isfinite(value):
            value = model.c_comp_corner.get("typ")
        return float(value), "[C Comp Corner]"
    measured = measure_all()
    ranked_model = sorted(model.c_comp.values())
    order = sorted(measured, key=measured.get)
    return float(ranked_model[order.index(column)]), "C_comp paired with the corners by rank of the driver-off charge"


def has_column(model, column):
    tables = [model.pulldown, model.pullup, *(wave.table for wave in model.rising + model.falling)]
    return any(table is not None and np.isfinite(table.column(column)).any() for table in tables)


PARTS = ("tables", "playback", "study")


def corner_model(bench, model, measure_all):
    """(column, switching coefficients or the reason they cannot be solved, heading) of the model at the bench's corner."""
    column = bench.corner.column
    c_comp, pairing = ccomp_for_corner(model, column, measure_all)
    col = playback.column(model, column, c_comp)
    try:
        solved, method = playback.switching(col)
    except IscorrError as error:
        solved = method = f"the switching coefficients cannot be solved: {error}"
    heading = {"pad": bench.pad, "corner": bench.corner.name, "column": column, "pairing": pairing, "method": method}
    return col, solved, heading


def check_tables(bench, col):
    measured = bench.ccomp_ramp()
    return {"iv": iv_midpoints(bench, col), "ccomp": {"model": col.c_comp, "measured": measured, "score": ccomp_score(col.c_comp, measured)}}


def events_for(half):
    return [(FIRST_EDGE, "rising"), (FIRST_EDGE + half, "falling"), (FIRST_EDGE + 2 * half, "rising")]


FIGURES = {"rise_error_pct": "rise", "fall_error_pct": "fall", "duty_error_pct": "duty", "high_error_mv": "high",
           "low_error_mv": "low"}


def worst_cases(result):
    """{figure: (network, signed error, well-posed points)}, nan where the model could not be measured on one."""
    found = {}
    for name, metric in FIGURES.items():
        key = ERROR_KEYS[metric]
        good = [point for point in result["points"] if point.well_posed(metric)]
        values = {(index, point.network): point.errors[key] for index, point in enumerate(good)}
        broken = [where for where, value in values.items() if not math.isfinite(value)]
        if not values:
            found[name] = ("", math.nan, 0)
        elif broken:
            found[name] = (broken[0][1], math.nan, len(good))
        else:
            (_, where), value = metrics.worst(values)
            found[name] = (where, value, len(good))
    return found


def figures(result):
    """Magnitudes for signoff, nan where a figure has no value; well_posed_points is the least of the five counts."""
    found = {}
    if "points" in result:
        cases = worst_cases(result)
        found |= {name: abs(value) for name, (_, value, _) in cases.items()}
        found["well_posed_points"] = min(count for _, _, count in cases.values())
    if "ccomp" in result:
        found["ccomp_error_score"] = result["ccomp"]["score"]
    if "iv" in result:
        found["iv_midpoint_error_pct"] = max(entry["error_pct"] for entry in result["iv"].values()) if result["iv"] else math.nan
    return found


def verdict(result, bounds, needed):
    """("pass", "miss" or "undecided", reasons); a miss decides before a short count of well-posed points."""
    cases = worst_cases(result) if "points" in result else {}
    found = figures(result)
    misses, short = [], []
    for name, value in found.items():
        if name == "well_posed_points":
            continue
        if name not in bounds:
            raise IscorrError(f"the limits file gives no bound for {name}")
        least, greatest = bounds[name]
        where = f" on {cases[name][0]}" if name in cases and cases[name][0] else ""
        if name in cases and cases[name][2] == 0:
            continue
        if not math.isfinite(value):
            misses.append(f"{name} has no value: the model could not be measured{where}")
        elif (greatest is not None and value > greatest) or (least is not None and value < least):
            limit = f"at most {greatest:g}" if greatest is not None and value > greatest else f"at least {least:g}"
            misses.append(f"{name} is {value:.4g}{where}, {limit}")
    for name, (_, _, count) in cases.items():
        if count < needed:
            short.append(f"{FIGURES[name]} has {count} well-posed point{'s' if count != 1 else ''}, {needed} needed")
    if misses:
        return "miss", misses
    if short:
        return "undecided", short
    return "pass", []


def study_misses(result, bounds):
    """[(network, metric, signed error)] of the termination study: each well-posed metric beyond its bound, or
    without a value because the model could not be measured."""
    found = []
    for point in result.get("study", []):
        for figure, metric in FIGURES.items():
            if figure not in bounds:
                raise IscorrError(f"the limits file gives no bound for {figure}")
            if not point.well_posed(metric):
                continue
            value = point.errors[ERROR_KEYS[metric]]
            greatest = bounds[figure][1]
            if not math.isfinite(value) or (greatest is not None and abs(value) > greatest):
                found.append((point.network, metric, value))
    return found


def check_job(pad, ports, corner_name, model, task, given, root="."):
    """One worker, in its own process and run folder: the tables of one pad at one corner for the task ("tables",
    None), or the playback of one network for ("playback", path) or ("study", path)."""
    from . import netlist

    part, path = task
    if part not in PARTS:
        raise IscorrError(f"unknown part {part} of a check")
    corner = kit.corner(corner_name)
    header, cells = given if given else (corner.header(), str(netlist.path(root)))
    session, folder = extract.session_for(pad, corner_name, root, f"{part}-{Path(path).stem}" if path else part)
    try:
        bench = extract.Bench(session, pad, ports, corner, header, Path(cells))

        def measure_all():
            found = {}
            for other in kit.corners().values():
                other_bench = extract.Bench(session, pad, ports, other, header if other.name == corner.name else other.header(), Path(cells))
                found[other.column] = other_bench.ccomp_ramp()
            return found

        col, solved, heading = corner_model(bench, model, measure_all)
        if part == "tables":
            return heading | check_tables(bench, col)
        return heading | {"point": run_point(bench, col, solved, path, events_for, extract.EDGE)}
    finally:
        (folder / "ngspice.log").write_text(session.log())
        (folder / "analyses.json").write_text(json.dumps(session.analyses, indent=0) + "\n")


def corner_result(outcomes):
    """The result of one pad and corner from the (part, outcome) pairs of its jobs, in the order of the jobs."""
    result = {key: outcomes[0][1][key] for key in ("pad", "corner", "column", "pairing", "method")}
    for part, outcome in outcomes:
        if part == "tables":
            result |= {"iv": outcome["iv"], "ccomp": outcome["ccomp"]}
        else:
            result.setdefault("points" if part == "playback" else "study", []).append(outcome["point"])
    return result


def report(result, stream, decision=None, bounds=None):
    write = stream.write
    write(f"\npad {result['pad']}, corner {result['corner']}, IBIS column {result['column']}\n")
    write(f"  C_comp from {result['pairing']}; switching coefficients from {result['method']}\n")
    if "iv" in result:
        write("\nFindings\n  none reported: the six static findings are not built yet (signoff/pending)\n")
        write("\nI-V tables against fresh DC sweeps at the midpoints between rows\n")
        write(f"  {'table':12s} {'midpoints':>9s} {'worst %FS':>9s} {'at V':>8s} {'table A':>12s} {'sweep A':>12s}\n")
        for name, entry in result["iv"].items():
            write(f"  {name:12s} {entry['points']:9d} {entry['error_pct']:9.4f} {entry['at']:8.3f} {entry['table']:12.5g} {entry['fresh']:12.5g}\n")
        c = result["ccomp"]
        write(f"\nC_comp: model {c['model'] * 1e15:.2f} fF, driver-off charge {c['measured'] * 1e15:.2f} fF, "
              f"error {abs(c['model'] - c['measured']) * 1e15:.2f} fF ({c['score']:.1f} % of the allowance)\n")
    if "points" in result:
        write("\nWaveform metrics at the probe on the gate's networks (transistor, model, error)\n")
        metric_table(result["points"], write)
        write("\nWorst case over the well-posed points of each metric\n")
        for name, (where, value, count) in worst_cases(result).items():
            shown = f"{value:10.4f} on {where}" if math.isfinite(value) else f"{'nan':>10s}" + (f" on {where}" if where else "")
            write(f"  {name:16s} {shown}  ({count} well-posed point{'s' if count != 1 else ''})\n")
        ill_posed_list(result["points"], write)
    if decision is not None:
        state, reasons = decision
        write(f"\nVerdict for {result['pad']} at {result['corner']}: {state}\n")
        for reason in reasons:
            write(f"  {reason}\n")
    if "study" in result:
        write("\nTermination study, not gated (transistor, model, error)\n")
        metric_table(result["study"], write)
        ill_posed_list(result["study"], write)
        write("\nTermination study misses\n")
        misses = study_misses(result, bounds) if bounds else []
        for network, metric, value in misses:
            write(f"  {network} {metric} {value:+.2f} {UNITS[metric][2]}\n")
        if not misses:
            write("  none\n" if bounds else "  not judged: no bounds were given\n")


UNITS = {"high": ("V", 1, "mV"), "low": ("V", 1, "mV"), "rise": ("ns", 1e9, "%"), "fall": ("ns", 1e9, "%"), "duty": ("", 1, "%")}


def metric_table(points, write):
    write(f"  {'network':20s} {'half ns':>8s} {'metric':8s} {'transistor':>11s} {'model':>11s} {'error':>10s}\n")
    for point in points:
        for name, (unit, scale, error_unit) in UNITS.items():
            reference = getattr(point.transistor, name) * scale
            if point.model is not None:
                model = getattr(point.model, name) * scale
            else:
                model = dict(zip(("high", "low"), point.levels or ())).get(name, math.nan)
            error = point.errors.get(ERROR_KEYS[name], math.nan)
            write(f"  {point.network:20s} {point.half * 1e9:8.1f} {name:8s} {reference:11.5g} {model:11.5g} {error:9.3f} {error_unit}"
                  f"{'' if point.well_posed(name) else '  (ill-posed)'}\n")
        if point.failure:
            write(f"  {point.network:20s} the model cannot be measured, so its figures are nan: {point.failure}\n")


def ill_posed_list(points, write):
    ill = [(point, metric, reason) for point in points for metric in metrics.METRICS for reason in point.ill_posed.get(metric, [])]
    write("\nIll-posed metrics\n" + ("" if ill else "  none\n"))
    for point, metric, reason in ill:
        error = point.errors.get(ERROR_KEYS[metric], math.nan)
        write(f"  {point.network} {metric} (error {error:.3f} {UNITS[metric][2]}): {reason}\n")


def _point_record(point):
    return {"network": point.network, "half": point.half, "step": point.step, "moved": point.moved, "ill_posed": point.ill_posed,
            "errors": point.errors, "failure": point.failure, "tries": point.tries,
            "transistor": None if point.transistor is None else point.transistor.__dict__,
            "model": None if point.model is None else point.model.__dict__}


def file_digest(path):
    import hashlib

    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def method_digest(root, corner, cells=None, header=None, networks=None):
    """sha256 of what sets the deck texts and analyses of a check at the corner, with the signoff header and cells
    file where a setting gives them."""
    import hashlib

    from . import netlist, spice

    cells = Path(cells) if cells else netlist.path(root)
    if not cells.is_file():
        raise IscorrError(f"the working netlist {cells} is missing, so the method of a check has no digest")

    # Read the code, decks and networks where the running package reads them, and the netlist from the working folder,
    # as check_job does: the two are apart where iscorr runs from another folder than its own root.
    project = kit.ROOT.resolve()
    cases = project / "tests" / "cases"
    gate = [Path(path).resolve() for path in networks] if networks else sorted(cases.glob("*.cir"))
    files = [*sorted((project / "iscorr").rglob("*.py")), *sorted(path for path in (project / "decks").rglob("*") if path.is_file()),
             *gate, *sorted((cases / "terminations").glob("*.cir"))]

    # name files by their place in the project, so that a copy of it in another folder has the same digest
    parts = [(path.relative_to(project).as_posix() if path.is_relative_to(project) else path.name, path.read_bytes())
             for path in files]
    parts.append(("cells", spice.expand(cells).encode()))

    # the C_comp pairing by rank runs the other corners too
    corners = kit.corners()
    if corner not in corners:
        raise IscorrError(f"unknown corner {corner}, so the method of a check has no digest")
    for each in corners.values():
        text = header if header and each.name == corner else each.header()
        parts.append((f"header {each.name}", spice.expand_deck(text).encode()))
    parts.append(("ngspice", spice.library_path().read_bytes()))
    parts += [(f"osdi {path.name}", path.read_bytes()) for path in kit.osdi_files()]

    digest = hashlib.sha256()
    for name, data in parts:
        for each in (name.encode(), data):
            digest.update(len(each).to_bytes(8, "little") + each)
    return digest.hexdigest()


def store(result, source, bounds, needed, root=".", given=None, networks=None):
    """build/results/PAD/CORNER/PART.json of each part that was run, with the digests of the checked file and of
    the method; given is the (header, cells) of a signoff setting."""
    header, cells = given or (None, None)
    folder = Path(root) / "build" / "results" / result["pad"] / result["corner"]
    folder.mkdir(parents=True, exist_ok=True)
    heading = {key: result[key] for key in ("pad", "corner", "column", "pairing", "method")}
    heading |= {"file": str(source), "file_sha256": file_digest(source),
                "method_sha256": method_digest(root, result["corner"], cells, header, networks)}
    parts = {}
    if "iv" in result:
        parts["tables"] = heading | {"iv": result["iv"], "ccomp": result["ccomp"]}
    if "points" in result:
        parts["playback"] = heading | {"points": result["points"]}
    for name in ("tables", "playback"):
        if name in parts:
            state, reasons = verdict(parts[name], bounds, needed)
            parts[name] |= {"figures": figures(parts[name]), "verdict": {"state": state, "reasons": reasons}}
    if "playback" in parts:
        parts["playback"] |= {"worst": {name: list(case) for name, case in worst_cases(result).items()},
                              "points": [_point_record(point) for point in result["points"]]}
    if "study" in result:
        parts["study"] = heading | {"study": [_point_record(point) for point in result["study"]],
                                    "study_misses": [list(miss) for miss in study_misses(result, bounds)]}
    for name, data in parts.items():
        (folder / f"{name}.json").write_text(json.dumps(data, indent=1, default=float) + "\n")
