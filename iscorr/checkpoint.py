import math
from dataclasses import dataclass, field
from pathlib import Path
from types import SimpleNamespace

import numpy as np

from . import IscorrError, metrics, playback
from .networks import read_network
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


class PointRuns:
    """The transistor runs of one check point and the model deck beside them, in one bench's session.

    The half period, the step, and the reach and settle time of the fine spans live on the object, and each stage of
    the point starts from the values that the stage before it left."""

    def __init__(self, bench, path, events_for, edge_time):
        self.bench, self.events_for, self.edge_time = bench, events_for, edge_time
        self.line_delay = playback.line_delay(read_network(path))
        self.enable = "vc2p_en c2p_en 0 {vdd}" if "c2p_en" in bench.ports else ""
        self.point = Point(Path(path).stem)
        self.network_file = Path(path).resolve()
        self.written = playback.stimulus(events_for(FIRST_HALF), bench.corner.vdd, edge_time, FIRST_EDGE + 2.5 * FIRST_HALF)
        self.half, self.doublings, self.step = FIRST_HALF, 0, first_step(self.line_delay)
        self.reach = self.settle = None

    def transistor(self, half, step, reach=None, settle=None):
        """A run at a uniform maximum step up to the second rising edge, or with reach, the delay that the profile's
        spans allow for, a run through the second rising edge."""
        bench = self.bench
        events = self.events_for(half)
        stop = FIRST_EDGE + (2.5 * half if reach is not None else 2 * half + step)
        profile = None if reach is None else profile_for(events, half, reach, step, self.line_delay, settle)
        largest = step if profile is None else profile.coarse
        analysis = [f"tran {step / 10:.4g} {stop:.6g} 0 {largest:.4g}"]
        steps = {} if profile is None else {"profile": profile}
        # Every run of the point shares one deck text, whose stimulus is that of the first half period, and alters the
        # stimulus to its own, so that ngspice reads the pad once a point. An altered stimulus gives the same waveform
        # as a deck that holds it. The stimulus runs to the fine runs' stop even in a shorter search run.
        clock = playback.stimulus(events, bench.corner.vdd, self.edge_time, FIRST_EDGE + 2.5 * half)
        vectors = bench.run("playback_transistor.sp", [f"alter @vc2p[pwl] = [ {clock} ]", *analysis], ["time", "probe"],
                            f"on {self.point.network} with half period {half * 1e9:g} ns", network=self.point.network,
                            network_file=self.network_file, stimulus=self.written, enable=self.enable, ports=" ".join(bench.ports),
                            **steps)
        return vectors["time"], vectors["probe"], events, stop, analysis, profile

    def failure(self, problem):
        return TransistorFailure(f"{self.bench.pad} at {self.bench.corner.name} on {self.point.network}: the transistor waveform {problem}")

    def tried(self, deck, half, step, why, run):
        """The run, or None where its deck stopped or was halted; every try is recorded on the point."""
        session = getattr(self.bench, "session", None)
        try:
            found = run()
        except SimulationError as error:
            reason = stop_reason(error)
            if reason is None:
                raise
            self.point.tries.append({"deck": deck, "half": half, "step": step, "why": why, "outcome": reason} | cost(session))
            return None
        self.point.tries.append({"deck": deck, "half": half, "step": step, "why": why, "outcome": "ran"} | cost(session, found, half))
        return found

    def attempt(self, half, step, why, reach=None, settle=None):
        # a stop falls where a breakpoint of the line lies a rounding error from another, and another step parts them
        outcomes = []
        for nudge in range(NUDGES + 1):
            reason = why if nudge == 0 else f"nudge {nudge} after the transistor deck"
            found = self.tried("transistor", half, step, reason, lambda: self.transistor(half, step, reach, settle))
            if found is not None:
                return found, step
            outcomes.append(f"at {step * 1e12:.4g} ps it {self.point.tries[-1]['outcome']}")
            step *= NUDGE
        raise self.failure(f"cannot be simulated at {NUDGES + 1} steps: {'; '.join(outcomes)}")

    def search(self):
        """The half period, and the reach and the settle time of the fine spans, from a settling search."""
        # The settling search runs at a coarse uniform step, since only its level windows count, and quadruples the
        # half period. Its last run gives the half period and the delay that places the fine spans.
        line = self.line_delay
        half, doublings, coarse = FIRST_HALF, 0, min(SEARCH_STEP * STEP_SKEW, line * STEP_SKEW if line else math.inf)
        while True:
            try:
                run, _ = self.attempt(half, coarse, "settling search" if doublings == 0 else "settling search, half period quadrupled")
            except TransistorFailure:
                # The lines' breakpoints can hold a coarse run to steps so short that it passes its ceiling at every
                # nudge (sg13g2_IOPadOut4mA at fast on thevenin_midrail at 930 ps). The fine stage then finds the half
                # period itself, doubling from the start with the fine step everywhere.
                half, doublings, windows, unsettled = FIRST_HALF, 0, None, True
                break
            windows, unsettled = settled(run, half)
            if not unsettled:
                if doublings and shorter_settles(run, windows, half / 2):
                    half, doublings = half / 2, doublings - 1
                break
            if doublings == HALF_DOUBLINGS:
                break
            times = min(2, HALF_DOUBLINGS - doublings)
            half, doublings = half * 2 ** times, doublings + times
        self.half, self.doublings = half, doublings
        self.reach = windows.delay if windows is not None else half

        # The fine span of each edge ends two search steps after the search run stays within half the settle band of
        # its level. The reference must then stay within the whole band up to its level window, or the spans run to
        # the level windows: no threshold that the metrics read, shifted thresholds included, lies within 19 % of the
        # swing of a level, so no crossing can fall under the coarse step.
        self.settle = None
        if not unsettled:
            try:
                self.settle = settle_time(run[0], run[1], windows, SETTLE_BAND / 2) + 2 * coarse
            except metrics.MetricError:
                self.settle = None

    def fine(self, why):
        """(run, windows, metrics, the run at twice the step or None) of the first fine run that settles within the
        reach of its spans and has enough time points on each edge."""
        halvings, previous = 0, None
        while True:
            run, self.step = self.attempt(self.half, self.step, why, self.reach, self.settle)
            windows, unsettled = settled(run, self.half)
            if unsettled:
                if self.doublings == HALF_DOUBLINGS:
                    raise self.failure(f"is not settled after {HALF_DOUBLINGS} doublings of the half period "
                                       f"({self.half * 1e9:g} ns): {'; '.join(unsettled)}")
                self.half, self.doublings, why, previous = self.half * 2, self.doublings + 1, "half period doubled", None
                continue
            if windows.delay > self.reach * (1 + SPAN_MARGIN):
                self.reach, why, previous = windows.delay, "spans widened", None
                continue
            try:
                found = metrics.measure(run[0], run[1], windows)
            except metrics.MetricError as error:
                raise self.failure(f"cannot be measured: {error}") from None
            # ngspice sets no breakpoint where a delayed edge reaches the far end of a line, so a step that suits the
            # line can still leave a fast far-end edge with a handful of points
            samples = edge_samples(run[0], found)
            if samples < EDGE_SAMPLES:
                if halvings == STEP_HALVINGS:
                    raise self.failure(f"has an edge of {samples} time points after {STEP_HALVINGS} halvings of the step "
                                       f"({self.step * 1e12:.4g} ps); {EDGE_SAMPLES} are needed")
                self.step, halvings, why, previous = self.step / 2, halvings + 1, "edge points", (self.step, found)
                continue
            return run, windows, found, previous

    def converge(self, run, windows, found, previous):
        """(run, windows, metrics, movement) of the reference once its step has converged."""
        half, reach, settle = self.half, self.reach, self.settle

        # The first run at twice the step, where the edge points called for no halving, or else the last halving's run,
        # shows whether this step has converged. Only where it has not does the step halve further.
        ill = metrics.well_posed(run[0], run[1], windows, found)
        partner = None
        if previous is not None and abs(previous[0] - 2 * self.step) <= 1e-9 * self.step:
            partner = previous[1]
        else:
            try:
                coarser, _ = self.attempt(half, 2 * self.step, "convergence partner", reach, settle)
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
                raise self.failure(f"still moves after {REFERENCE_HALVINGS} halvings of the step ({self.step * 1e12:.4g} ps): "
                                   + "; ".join(f"{name} by {value:.4g}" for name, value in moved.items()))
            finer, finer_step = self.attempt(half, self.step / 2, "convergence", reach, settle)
            try:
                finer_windows = metrics.windows(finer[0], finer[1], FIRST_EDGE, half)
                finer_found = metrics.measure(finer[0], finer[1], finer_windows)
            except metrics.MetricError as error:
                raise self.failure(f"cannot be measured at a step of {finer_step * 1e12:.4g} ps: {error}") from None
            ill = metrics.well_posed(finer[0], finer[1], finer_windows, finer_found)
            moved = reference_movement(found, finer_found, ill)
            self.step = finer_step
            run, windows, found = finer, finer_windows, finer_found
        return run, windows, found, moved

    def reference(self):
        """(run, windows, metrics, movement) of the converged reference, whose coarse stretches stay settled."""
        why = "first fine step"
        while True:
            run, windows, found, previous = self.fine(why)
            run, windows, found, moved = self.converge(run, windows, found, previous)
            length = span_length(self.half, self.reach, self.step, self.line_delay, self.settle)
            if self.settle is not None and strays(run[0], run[1], windows, found, length, SETTLE_BAND):
                self.settle, why = None, "spans widened"
                continue
            return run, windows, found, moved

    def behavioural(self, col, solved, events, stop, analysis, profile):
        # The model deck takes the spans to the level windows whatever the reference took, since it costs little and
        # its waveform need not settle where the pad's does.
        bench, half = self.bench, self.half
        ku, kd = playback.coefficients(solved, events, stop)
        steps = {} if profile is None else {"profile": profile_for(events, half, self.reach, profile.fine, self.line_delay)}
        return bench.run("playback_model.sp", analysis, ["time", "probe"], f"model on {self.point.network} with half period {half * 1e9:g} ns",
                         header="", model=bench.pad, column=bench.corner.column, network=self.point.network, iovdd=f"{bench.corner.iovdd:g}",
                         network_file=self.network_file, behavioural=playback.subcircuit(col), ku=ku, kd=kd, **steps)

    def model(self, col, solved, reference, windows, found):
        """The model's waveform and the transistor run it stands beside as (vectors, run, windows, metrics, step), or
        None with the reason on the point where the model deck cannot give one."""
        # A deck can stop or hang at one step alone, so both decks run again at the nudged steps. The nudged steps are
        # finer than the converged one, so the reference stays converged; the model's figures come from the step at
        # which both decks ran. A nudged transistor run takes the spans to the level windows, since no check of the
        # settle band follows it.
        point, half = self.point, self.half
        outcomes, shared, why, nudged = [], self.step, "converged step", 0
        for nudge in range(NUDGES + 1):
            if nudge:
                shared, why = shared * NUDGE, f"nudge {nudge} after the model deck"
                run = self.tried("transistor", half, shared, why, lambda: self.transistor(half, shared, self.reach))
                if run is None:
                    outcomes.append(f"at {shared * 1e12:.4g} ps the transistor deck {point.tries[-1]['outcome']}")
                    continue
                nudged += 1
                try:
                    windows = metrics.windows(run[0], run[1], FIRST_EDGE, half)
                    found = metrics.measure(run[0], run[1], windows)
                except metrics.MetricError as error:
                    raise self.failure(f"cannot be measured at a step of {shared * 1e12:.4g} ps: {error}") from None
            else:
                run = reference
            try:
                vectors = self.tried("model", half, shared, why, lambda: self.behavioural(col, solved, *run[2:6]))
            except SimulationError as error:
                point.failure = f"model deck: {error}"
                return None
            if vectors is not None:
                return vectors, run, windows, found, shared
            outcomes.append(f"at {shared * 1e12:.4g} ps the model deck {point.tries[-1]['outcome']}")

        # The model is charged only where the transistor deck ran at a nudged step beside it. Where none ran, the
        # model's stop at the converged step alone does not tell a faulty model from a step that neither deck takes.
        if not nudged:
            raise self.failure(f"cannot be simulated at any of the {NUDGES} nudged steps at which the model deck was to run "
                               f"again: {'; '.join(outcomes)}")
        point.failure = f"model deck: stops or is halted at every step at which the transistor deck runs: {'; '.join(outcomes)}"
        return None


def settled(run, half):
    """(windows, reasons the level windows are not settled) of a run."""
    try:
        windows = metrics.windows(run[0], run[1], FIRST_EDGE, half)
        return windows, metrics.settling(run[0], run[1], windows)
    except metrics.MetricError as error:
        return None, [str(error)]


def run_point(bench, col, solved, path, events_for, edge_time):
    """The check point of one network; solved is the coefficients, or the reason they could not be solved."""
    runs = PointRuns(bench, path, events_for, edge_time)
    point = runs.point

    # transistor reference
    runs.search()
    reference, windows, found, moved = runs.reference()
    point.half, point.step, point.transistor, point.moved = runs.half, runs.step, found, moved
    point.ill_posed = metrics.well_posed(reference[0], reference[1], windows, found)
    point.errors = dict.fromkeys(ERROR_KEYS.values(), math.nan)
    if isinstance(solved, str):
        point.failure = f"model: {solved}"
        return point

    # model beside it
    beside = runs.model(col, solved, reference, windows, found)
    if beside is None:
        return point
    vectors, run, windows, found, step = beside
    if run is not reference:
        point.step, point.transistor = step, found
        point.ill_posed = metrics.well_posed(run[0], run[1], windows, found)

    # model figures
    t, model = vectors["time"], vectors["probe"]
    try:
        point.levels = high, low = metrics.levels(t, model, windows)
        point.errors.update(high_mv=(high - point.transistor.high) * 1e3, low_mv=(low - point.transistor.low) * 1e3)
        point.model = metrics.measure(t, model, windows)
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



def events_for(half):
    return [(FIRST_EDGE, "rising"), (FIRST_EDGE + half, "falling"), (FIRST_EDGE + 2 * half, "rising")]

