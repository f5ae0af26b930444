import json
import math

import numpy as np

from . import IscorrError, kit, netlist, tables, testbench

CCOMP_OUTLIER = 0.2


def ccomp_mean(bias, values):
    """(mean, outliers), each outlier as (bias, value, reference)."""
    outliers = []
    for index in range(len(values)):
        neighbours = [values[other] for other in (index - 2, index - 1, index + 1, index + 2) if 0 <= other < len(values)]
        # the median, so that a lone low reading does not drag its good neighbours out with it
        reference = float(np.median(neighbours))
        if reference > 0 and abs(values[index] - reference) > CCOMP_OUTLIER * reference:
            outliers.append((float(bias[index]), float(values[index]), reference))
    kept = [value for value, voltage in zip(values, bias) if all(voltage != outlier[0] for outlier in outliers)]
    if not kept:
        raise IscorrError("every C_comp bias point is an outlier")
    return float(np.mean(kept)), outliers


def measure_corner(bench):
    result = {"corner": bench.corner.name, "iv": {}, "waveforms": []}
    result["iv"] = bench.iv_refined()
    for edge in ("rising", "falling"):
        for v_fixture in (0.0, bench.corner.iovdd):
            wave = bench.waveform(edge, v_fixture)
            result["waveforms"].append({"edge": edge, "v_fixture": v_fixture, "t": wave.t, "v": wave.v, "step": wave.step,
                                        "movement": wave.movement})
    bias, values = bench.ccomp_ac()
    result["ccomp"], result["ccomp_outliers"] = ccomp_mean(bias, values)
    result["ccomp_points"] = {"bias": bias, "values": values}
    return result


def table_grid(results=(), corners=()):
    """The 5 mV grid and every refined point of any corner, in table coordinates."""
    count = int(round((testbench.TABLE_RANGE[1] - testbench.TABLE_RANGE[0]) / testbench.STEP))
    parts = [testbench.TABLE_RANGE[0] + testbench.STEP * np.arange(count + 1)]
    for result, corner in zip(results, corners):
        v = np.asarray(result["iv"]["off"]["v"])
        parts += [v, corner.iovdd - v]
    grid = np.unique(np.round(np.concatenate(parts), 6))
    return grid[(grid >= testbench.TABLE_RANGE[0]) & (grid <= testbench.TABLE_RANGE[1])]


def iv_columns(result, corner, grid):
    """The four tables of one corner on the shared grid, currents into the pad."""
    iv = result["iv"]
    v = iv["off"]["v"]

    def at(state, key, volts):
        return tables.interpolate(np.round(iv[state]["v"], 6), iv[state][key], np.round(volts, 6))

    for state in ("low", "high"):
        if not np.allclose(iv[state]["v"], v):
            raise IscorrError(f"{corner.name}: the {state} and off sweeps were taken at different voltages")
    referenced = corner.iovdd - grid
    return {
        "pulldown": at("low", "pad", grid) - at("off", "pad", grid),
        "pullup": at("high", "pad", referenced) - at("off", "pad", referenced),
        "gnd_clamp": at("off", "gnd", grid),
        "power_clamp": at("off", "power", referenced),
    }


def ramp(t, v):
    """(dV, dt) of the 20 % to 80 % part of an edge, from its first and last values."""
    first, last = v[0], v[-1]
    swing = last - first
    low, high = first + 0.2 * swing, first + 0.8 * swing

    def crossing(level):
        side = (v - level) * np.sign(swing) >= 0
        index = int(np.argmax(side))
        if not side[index] or index == 0:
            raise IscorrError("the ramp edge does not cross its 20 % and 80 % levels")
        return t[index - 1] + (level - v[index - 1]) * (t[index] - t[index - 1]) / (v[index] - v[index - 1])

    return abs(0.6 * swing), crossing(high) - crossing(low)


def merge_waveforms(waves):
    """One time axis, on which a run that ended earlier holds its settled value."""
    stop = max(wave["t"][-1] for wave in waves.values())
    times = np.unique(np.concatenate([wave["t"] for wave in waves.values()]))
    times = times[times <= stop]
    return times, {name: np.interp(times, wave["t"], wave["v"]) for name, wave in waves.items()}


def assemble(pad, results, corners, r_fixture=testbench.R_FIXTURE):
    """(model, report of what the extraction measured)."""
    from .ibis import model as ibis

    by_column = {corner.column: corner for corner in corners.values()}
    missing = [column for column in ibis.COLUMNS if column not in by_column]
    if missing:
        raise IscorrError(f"{pad}: extraction needs the typ, min and max corners, {', '.join(missing)} missing")
    columns = {column: results[by_column[column].name] for column in ibis.COLUMNS}
    report = {"pad": pad, "tables": {}, "waveforms": {}, "ccomp": {}, "ramp": {}}
    grid = table_grid(list(columns.values()), [by_column[column] for column in columns])
    iv = {column: iv_columns(result, by_column[column], grid) for column, result in columns.items()}
    must = sorted({0.0, *(corner.iovdd for corner in corners.values())})
    made = {}
    for name in ("pulldown", "pullup", "gnd_clamp", "power_clamp"):
        currents = [iv[column][name] for column in ibis.COLUMNS]
        chosen, error = tables.place_iv(grid, currents, 100, testbench.IV_TOLERANCE, must)
        made[name] = ibis.Table(grid[chosen], *(current[chosen] for current in currents))
        report["tables"][name] = {"points": len(chosen), "error_pct": error * 100}

    waves = {}
    for edge in ("rising", "falling"):
        waves[edge] = []
        for fixture in ("ground", "iovdd"):
            picked = {}
            for column, result in columns.items():
                corner = by_column[column]
                target = 0.0 if fixture == "ground" else corner.iovdd
                picked[column] = next(wave for wave in result["waveforms"] if wave["edge"] == edge and abs(wave["v_fixture"] - target) < 1e-9)
            times, volts = merge_waveforms(picked)
            chosen, error = tables.place_vt(times, [volts[column] for column in ibis.COLUMNS], 1000, testbench.VT_TOLERANCE)
            table = ibis.Table(times[chosen], *(volts[column][chosen] for column in ibis.COLUMNS))
            fixtures = {column: 0.0 if fixture == "ground" else by_column[column].iovdd for column in ibis.COLUMNS}
            waves[edge].append(ibis.Waveform(r_fixture, fixtures["typ"], table, fixtures["min"], fixtures["max"]))
            # the finest step and the largest movement of the three corners, and each corner's own
            report["waveforms"][f"{edge}_{fixture}"] = {
                "points": len(chosen), "error_pct": error * 100,
                "step_ps": min(wave["step"] for wave in picked.values()) * 1e12,
                "movement_pct": max(wave["movement"] for wave in picked.values()) * 100,
                "corners": {by_column[column].name: {"step_ps": wave["step"] * 1e12, "movement_pct": wave["movement"] * 100}
                            for column, wave in picked.items()}}

    rising, falling = {}, {}
    for column, result in columns.items():
        corner = by_column[column]
        up = next(wave for wave in result["waveforms"] if wave["edge"] == "rising" and wave["v_fixture"] == 0.0)
        down = next(wave for wave in result["waveforms"] if wave["edge"] == "falling" and wave["v_fixture"] != 0.0)
        rising[column], falling[column] = ramp(up["t"], up["v"]), ramp(down["t"], down["v"])
        report["ramp"][column] = {"rising": rising[column], "falling": falling[column]}

    corner_ccomp = {column: result["ccomp"] for column, result in columns.items()}
    ordered = sorted(corner_ccomp.values())
    for column, result in columns.items():
        report["ccomp"][column] = {"value": result["ccomp"], "outliers": result["ccomp_outliers"]}
    model = ibis.Model(
        name=pad, model_type=kit.MODEL_TYPES[pad],
        c_comp={"typ": corner_ccomp["typ"], "min": ordered[0], "max": ordered[-1]},
        c_comp_corner=corner_ccomp,
        voltage_range={column: by_column[column].iovdd for column in ibis.COLUMNS},
        temperature_range={column: by_column[column].temp for column in ibis.COLUMNS},
        pulldown=made["pulldown"], pullup=made["pullup"], gnd_clamp=made["gnd_clamp"], power_clamp=made["power_clamp"],
        ramp=ibis.Ramp(rising, falling, r_fixture), rising=waves["rising"], falling=waves["falling"])
    return model, report


def extract_job(pad, corner_name, root=".", r_fixture=testbench.R_FIXTURE):
    """Runs in a worker process of its own."""
    corner = kit.corner(corner_name)
    name, ports = kit.built_pad(pad)
    session, folder = testbench.session_for(name, corner_name, root)
    try:
        bench = testbench.Bench(session, name, ports, corner, corner.header(), netlist.path(root), r_fixture)
        return measure_corner(bench)
    finally:
        (folder / "ngspice.log").write_text(session.log())
        (folder / "analyses.json").write_text(json.dumps(session.analyses, indent=0) + "\n")


def without_columns(model, columns):
    """A copy with the given columns written as NA, for corners that miss a bound of the check."""
    import copy

    if "typ" in columns:
        raise IscorrError(f"{model.name}: a miss at typ leaves the whole pad out, not a column")
    kept = copy.deepcopy(model)
    for table in (kept.pulldown, kept.pullup, kept.gnd_clamp, kept.power_clamp,
                  *(wave.table for wave in kept.rising + kept.falling)):
        for column in columns:
            getattr(table, column)[:] = np.nan
    for wave in kept.rising + kept.falling:
        for column in columns:
            setattr(wave, f"v_fixture_{column}", None)
    for column in columns:
        kept.ramp.rising[column] = None
        kept.ramp.falling[column] = None
        kept.voltage_range[column] = math.nan
        kept.temperature_range[column] = math.nan
        kept.c_comp_corner[column] = math.nan
    remaining = sorted(value for value in kept.c_comp_corner.values() if math.isfinite(value))
    kept.c_comp = {"typ": kept.c_comp_corner["typ"], "min": remaining[0], "max": remaining[-1]}
    return kept
