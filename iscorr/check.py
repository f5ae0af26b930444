import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import IscorrError, extract, kit, metrics, playback

FIRST_EDGE = 2e-9
FIRST_HALF = 20e-9
HALF_DOUBLINGS = 6
EDGE_SAMPLES = 20
STEP_HALVINGS = 4
MAX_STEP = 0.2e-9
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


def networks(given=None):
    paths = [Path(path) for path in given] if given else sorted((kit.ROOT / "tests" / "cases").glob("*.cir"))
    if not paths:
        raise IscorrError("no network file: give --net or add one to tests/cases/")
    stems = [path.stem for path in paths]
    if len(set(stems)) != len(stems):
        raise IscorrError(f"two network files share a name: {', '.join(sorted({stem for stem in stems if stems.count(stem) > 1}))}")
    for path in paths:
        read_network(path)
    return paths


@dataclass
class Point:
    network: str
    half: float = None
    step: float = None
    reasons: list = field(default_factory=list)
    transistor: object = None
    model: object = None
    errors: dict = None
    levels: tuple = None
    failure: str = ""

    @property
    def well_posed(self):
        return not self.reasons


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


def run_point(bench, col, solved, path, events_for, edge_time):
    """One network: the half period grows until the transistor's probe settles, the time step shrinks until each
    edge holds EDGE_SAMPLES points, and then the model is played back with the same step.

    ngspice sets no breakpoint where a delayed edge reaches the far end of a line, so a maximum step that suits
    the line can still leave a fast far-end edge with a handful of points."""
    text = read_network(path)
    delay = playback.line_delay(text)
    step = min(MAX_STEP, delay / 5) if delay else MAX_STEP
    enable = "vc2p_en c2p_en 0 {vdd}" if "c2p_en" in bench.ports else ""
    point = Point(Path(path).stem)

    def transistor(half, step):
        events = events_for(half)
        stop = FIRST_EDGE + 2.5 * half
        analysis = [f"tran {step / 10:.4g} {stop:.6g} 0 {step:.4g}"]
        vectors = bench.run("playback_transistor.sp", analysis, ["time", "probe"],
                            f"on {point.network} with half period {half * 1e9:g} ns", network=point.network,
                            network_file=Path(path).resolve(), stimulus=playback.stimulus(events, bench.corner.vdd, edge_time, stop),
                            enable=enable, ports=" ".join(bench.ports))
        t, reference = vectors["time"], vectors["probe"]
        try:
            windows = metrics.windows(t, reference, FIRST_EDGE, half)
            found = metrics.measure(t, reference, windows)
            reasons = metrics.well_posed(t, reference, windows, found)
        except metrics.MetricError as error:
            return t, None, None, [f"transistor waveform: {error}"], events, stop, analysis
        return t, windows, found, reasons, events, stop, analysis

    half, doublings, halvings = FIRST_HALF, 0, 0
    while True:
        t, windows, found, reasons, events, stop, analysis = transistor(half, step)
        settled = windows is not None and not any(metrics.SETTLING in reason for reason in reasons)
        if not settled:
            if doublings == HALF_DOUBLINGS:
                reasons = reasons + [f"not settled after {HALF_DOUBLINGS} doublings of the half period"]
                break
            half, doublings = half * 2, doublings + 1
        elif settled and edge_samples(t, found) < EDGE_SAMPLES:
            if halvings == STEP_HALVINGS:
                reasons = reasons + [f"an edge holds {edge_samples(t, found)} time points after {STEP_HALVINGS} halvings of the step"]
                break
            step, halvings = step / 2, halvings + 1
        else:
            break
    point.half, point.step, point.transistor, point.reasons = half, step, found, reasons
    if windows is None:
        return point
    ku, kd = playback.coefficients(solved, events, stop)
    vectors = bench.run("playback_model.sp", analysis, ["time", "probe"], f"model on {point.network} with half period {half * 1e9:g} ns",
                        header="", model=bench.pad, column=bench.corner.column, network=point.network,
                        network_file=Path(path).resolve(), behavioural=playback.subcircuit(col), ku=ku, kd=kd)
    t_model, model = vectors["time"], vectors["probe"]
    point.levels = high, low = metrics.levels(t_model, model, windows)
    point.errors = {"high_mv": (high - point.transistor.high) * 1e3, "low_mv": (low - point.transistor.low) * 1e3}
    try:
        point.model = metrics.measure(t_model, model, windows)
        point.errors = metrics.errors(point.transistor, point.model)
    except metrics.MetricError as error:
        point.failure = f"model waveform: {error}"
        for name in ("rise_pct", "fall_pct", "duty_pct"):
            point.errors[name] = math.nan
    return point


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


def check_corner(bench, model, networks_paths, measure_all=None):
    column = bench.corner.column
    c_comp, pairing = ccomp_for_corner(model, column, measure_all)
    col = playback.column(model, column, c_comp)
    solved, method = playback.switching(col)
    result = {"pad": bench.pad, "corner": bench.corner.name, "column": column, "pairing": pairing, "method": method}
    result["iv"] = iv_midpoints(bench, col)
    measured = bench.ccomp_ramp()
    result["ccomp"] = {"model": c_comp, "measured": measured, "score": ccomp_score(c_comp, measured)}

    def events_for(half):
        return [(FIRST_EDGE, "rising"), (FIRST_EDGE + half, "falling"), (FIRST_EDGE + 2 * half, "rising")]

    result["points"] = [run_point(bench, col, solved, path, events_for, extract.EDGE) for path in networks_paths]
    return result


FIGURES = (("rise_error_pct", "rise_pct"), ("fall_error_pct", "fall_pct"), ("duty_error_pct", "duty_pct"),
           ("high_error_mv", "high_mv"), ("low_error_mv", "low_mv"))


def worst_cases(result):
    """{figure: (network, signed error)} over the well-posed points; nan where a point has no value or none is well posed."""
    good = [point for point in result["points"] if point.well_posed]
    found = {}
    for name, key in FIGURES:
        values = {(index, point.network): point.errors[key] for index, point in enumerate(good)}
        if not values or any(not math.isfinite(value) for value in values.values()):
            found[name] = ("", math.nan)
        else:
            (_, where), value = metrics.worst(values)
            found[name] = (where, value)
    return found, len(good)


def figures(result):
    """The name = number figures of one pad and corner; magnitudes, with nan where a figure has no value."""
    cases, count = worst_cases(result)
    found = {name: abs(value) for name, (_, value) in cases.items()}
    found["ccomp_error_score"] = result["ccomp"]["score"]
    found["iv_midpoint_error_pct"] = max(entry["error_pct"] for entry in result["iv"].values()) if result["iv"] else math.nan
    found["well_posed_points"] = count
    return found


def check_job(pad, ports, corner_name, model, network_paths, given, root="."):
    """One worker: the check of one pad at one corner, in its own process and run folder."""
    from . import netlist

    corner = kit.corner(corner_name)
    header, cells = given if given else (corner.header(), str(netlist.path(root)))
    session, folder = extract.session_for(pad, corner_name, root)
    try:
        bench = extract.Bench(session, pad, ports, corner, header, Path(cells))

        def measure_all():
            found = {}
            for other in kit.corners().values():
                other_bench = extract.Bench(session, pad, ports, other, header if other.name == corner.name else other.header(), Path(cells))
                found[other.column] = other_bench.ccomp_ramp()
            return found

        return check_corner(bench, model, network_paths, measure_all)
    finally:
        (folder / "ngspice.log").write_text(session.log())


def _ns(value):
    return f"{value * 1e9:9.4f}" if value is not None and math.isfinite(value) else "      n/a"


def report(result, stream):
    write = stream.write
    write(f"\npad {result['pad']}, corner {result['corner']}, IBIS column {result['column']}\n")
    write(f"  C_comp from {result['pairing']}; switching coefficients from {result['method']}\n")
    write("\nFindings\n  none reported: the six static findings are not built yet (signoff/pending)\n")
    write("\nI-V tables against fresh DC sweeps at the midpoints between rows\n")
    write(f"  {'table':12s} {'midpoints':>9s} {'worst %FS':>9s} {'at V':>8s} {'table A':>12s} {'sweep A':>12s}\n")
    for name, entry in result["iv"].items():
        write(f"  {name:12s} {entry['points']:9d} {entry['error_pct']:9.4f} {entry['at']:8.3f} {entry['table']:12.5g} {entry['fresh']:12.5g}\n")
    c = result["ccomp"]
    write(f"\nC_comp: model {c['model'] * 1e15:.2f} fF, driver-off charge {c['measured'] * 1e15:.2f} fF, "
          f"error {abs(c['model'] - c['measured']) * 1e15:.2f} fF ({c['score']:.1f} % of the allowance)\n")
    write("\nWaveform metrics at the probe (transistor, model, error)\n")
    write(f"  {'network':16s} {'half ns':>8s} {'metric':8s} {'transistor':>11s} {'model':>11s} {'error':>10s}\n")
    units = {"high": ("V", 1, "high_mv", "mV"), "low": ("V", 1, "low_mv", "mV"), "rise": ("ns", 1e9, "rise_pct", "%"),
             "fall": ("ns", 1e9, "fall_pct", "%"), "duty": ("", 1, "duty_pct", "%")}
    for point in result["points"]:
        if point.transistor is None:
            continue
        for name, (unit, scale, key, error_unit) in units.items():
            reference = getattr(point.transistor, name) * scale
            if point.model is not None:
                model = getattr(point.model, name) * scale
            else:
                model = dict(zip(("high", "low"), point.levels or ())).get(name, math.nan)
            error = point.errors.get(key, math.nan)
            write(f"  {point.network:16s} {point.half * 1e9:8.1f} {name:8s} {reference:11.5g} {model:11.5g} {error:9.3f} {error_unit}"
                  f"{'' if point.well_posed else '  (ill-posed)'}\n")
        if point.failure:
            write(f"  {point.network:16s} model metrics failed: {point.failure}\n")
    cases, count = worst_cases(result)
    write(f"\nWorst case over {count} well-posed points\n")
    for name, (where, value) in cases.items():
        write(f"  {name:16s} {value:10.4f} on {where}\n" if math.isfinite(value) else f"  {name:16s} no value\n")
    ill = [point for point in result["points"] if not point.well_posed]
    write("\nIll-posed points\n" + ("" if ill else "  none\n"))
    for point in ill:
        for reason in point.reasons:
            write(f"  {point.network}: {reason}\n")


def store(result, root="."):
    import json

    folder = Path(root) / "build" / "results" / result["pad"] / result["corner"]
    folder.mkdir(parents=True, exist_ok=True)
    points = []
    for point in result["points"]:
        points.append({"network": point.network, "half": point.half, "well_posed": point.well_posed, "reasons": point.reasons,
                       "errors": point.errors, "failure": point.failure,
                       "transistor": None if point.transistor is None else point.transistor.__dict__,
                       "model": None if point.model is None else point.model.__dict__})
    data = {key: value for key, value in result.items() if key != "points"} | {"points": points, "figures": figures(result)}
    (folder / "check.json").write_text(json.dumps(data, indent=1, default=float) + "\n")
