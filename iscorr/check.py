import json
import math
from pathlib import Path

import numpy as np

from . import IscorrError, checkpoint, kit, metrics, netlist, playback, testbench

TABLES = {"pulldown": ("low", False), "pullup": ("high", True), "gnd_clamp": ("off", False), "power_clamp": ("off", True)}
CCOMP_FLOOR = 10e-15
CCOMP_SHARE = 0.05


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


FIGURES = {"rise_error_pct": "rise", "fall_error_pct": "fall", "duty_error_pct": "duty", "high_error_mv": "high",
           "low_error_mv": "low"}


def worst_cases(result):
    """{figure: (network, signed error, well-posed points)}, nan where the model could not be measured on one."""
    found = {}
    for name, metric in FIGURES.items():
        key = checkpoint.ERROR_KEYS[metric]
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
            value = point.errors[checkpoint.ERROR_KEYS[metric]]
            greatest = bounds[figure][1]
            if not math.isfinite(value) or (greatest is not None and abs(value) > greatest):
                found.append((point.network, metric, value))
    return found


def check_job(pad, ports, corner_name, model, task, given, root="."):
    """One worker, in its own process and run folder: the tables of one pad at one corner for the task ("tables",
    None), or the playback of one network for ("playback", path) or ("study", path)."""
    part, path = task
    if part not in PARTS:
        raise IscorrError(f"unknown part {part} of a check")
    corner = kit.corner(corner_name)
    header, cells = given if given else (corner.header(), str(netlist.path(root)))
    session, folder = testbench.session_for(pad, corner_name, root, f"{part}-{Path(path).stem}" if path else part)
    try:
        bench = testbench.Bench(session, pad, ports, corner, header, Path(cells))

        def measure_all():
            found = {}
            for other in kit.corners().values():
                other_bench = testbench.Bench(session, pad, ports, other, header if other.name == corner.name else other.header(), Path(cells))
                found[other.column] = other_bench.ccomp_ramp()
            return found

        col, solved, heading = corner_model(bench, model, measure_all)
        if part == "tables":
            return heading | check_tables(bench, col)
        return heading | {"point": checkpoint.run_point(bench, col, solved, path, checkpoint.events_for, testbench.EDGE)}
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
            error = point.errors.get(checkpoint.ERROR_KEYS[name], math.nan)
            write(f"  {point.network:20s} {point.half * 1e9:8.1f} {name:8s} {reference:11.5g} {model:11.5g} {error:9.3f} {error_unit}"
                  f"{'' if point.well_posed(name) else '  (ill-posed)'}\n")
        if point.failure:
            write(f"  {point.network:20s} the model cannot be measured, so its figures are nan: {point.failure}\n")


def ill_posed_list(points, write):
    ill = [(point, metric, reason) for point in points for metric in metrics.METRICS for reason in point.ill_posed.get(metric, [])]
    write("\nIll-posed metrics\n" + ("" if ill else "  none\n"))
    for point, metric, reason in ill:
        error = point.errors.get(checkpoint.ERROR_KEYS[metric], math.nan)
        write(f"  {point.network} {metric} (error {error:.3f} {UNITS[metric][2]}): {reason}\n")


