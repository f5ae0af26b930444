import argparse
import contextlib
import dataclasses
import json
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import output_stage_fit as study

from iscorr import IscorrError, checkpoint, extract, playback, tables, testbench

PAD = "sg13g2_IOPadOut16mA"
CORNER = "typ"
GATE_NETWORKS = ("tline_probe", "short_trace", "long_line", "heavy_load")
ERROR_NETWORKS = ("tline_probe", "short_trace")
DRIVE_NETWORK = "tline_probe"
KU_KD_STEP = 1e-12
CCOMP_SHARES = (1.1, 0.9)
GATE_PWL_TOLERANCE = 1e-4
GATE_PWL_POINTS = 1000
GATE_SETTLED = 1e-3
GATE_SHARES = (0.2, 0.5, 0.8, 0.95)
FIXTURES = (("rising", "ground"), ("rising", "iovdd"), ("falling", "ground"), ("falling", "iovdd"))


def network_path(name):
    return study.ROOT / "tests" / "cases" / f"{name}.cir"


def events_for(half):
    return [(checkpoint.FIRST_EDGE, "rising"), (checkpoint.FIRST_EDGE + half, "falling"), (checkpoint.FIRST_EDGE + 2 * half, "rising")]


def gate_crossings(t, wave, start, stop):
    """Times after start at which each gate crosses the GATE_SHARES of its swing between start and stop, and the
    pad its 50 %."""
    found = {f"{gate} {share:.0%}": study.crossing(t, wave[gate], share, start, stop) - start
             for gate in ("pgate", "ngate") for share in GATE_SHARES}
    return found | {"pad 50%": study.crossing(t, wave["pad"], 0.5, start, stop) - start}


def network_gates(bench, nodes, name, half=checkpoint.FIRST_HALF, step=study.GATE_STEP, path=None):
    """Probe, pad and gate waveforms over the first two edges; path defaults to the gate network of that name."""
    events = events_for(half)[:2]
    stop = checkpoint.FIRST_EDGE + 2 * half
    enable = "vc2p_en c2p_en 0 {vdd}" if "c2p_en" in bench.ports else ""
    names = [f"xpad.{node}" for node in nodes]
    # A print step of a tenth of a 2.5 ps maximum step, as the check would take, stopped heavy_load with 'Timestep
    # too small' at 0.8 ns, so both steps are the same here.
    vectors = bench.run("study_network_gates.sp", [f"tran {step:.4g} {stop:.6g} 0 {step:.4g}"], ["time", "probe", "pad", *names],
                        f"gates on {name}", network=name, network_file=Path(path or network_path(name)).resolve(),
                        stimulus=playback.stimulus(events, bench.corner.vdd, testbench.EDGE, stop), enable=enable,
                        ports=" ".join(bench.ports), ngate=nodes[0], pgate=nodes[1])
    wave = {"t": vectors["time"], "probe": vectors["probe"], "pad": vectors["pad"], "ngate": vectors[names[0]], "pgate": vectors[names[1]]}
    return wave, events, stop


def summary(found):
    """The figures of one check point that the report needs."""
    return {"network": found.network, "half": found.half, "step": found.step, "failure": found.failure, "errors": found.errors,
            "rise_s": None if found.transistor is None else found.transistor.rise,
            "ill_posed": {metric: reasons for metric, reasons in found.ill_posed.items() if reasons}}


def points(bench, col, names, events=events_for):
    """run_point on each network with the coefficients solved from col; a failed solve or point is kept as failed."""
    try:
        solved, _ = playback.switching(col)
    except IscorrError as error:
        solved = f"the switching coefficients cannot be solved: {error}"
    found = []
    for name in names:
        try:
            found.append(summary(checkpoint.run_point(bench, col, solved, network_path(name), events, testbench.EDGE)))
        except IscorrError as error:
            found.append({"network": name, "failed": str(error)})
    return found


@contextlib.contextmanager
def halved_step():
    """The check's maximum step halved, both its cap and its share of the line delay, for the runs inside."""
    cap, delay = checkpoint.MAX_STEP, playback.line_delay
    checkpoint.MAX_STEP = cap / 2
    playback.line_delay = lambda text: None if delay(text) is None else delay(text) / 2
    try:
        yield
    finally:
        checkpoint.MAX_STEP, playback.line_delay = cap, delay


def column_of(iv, waves, c_comp, vcc, r_fixture):
    """A playback column from I-V tables {name: (x, y)} and fixture waveforms {(edge, fixture): (t, v)}."""
    edges = {"rising": [], "falling": []}
    for (edge, fixture), (t, v) in waves.items():
        v_fixture = 0.0 if fixture == "ground" else vcc
        edges[edge].append((r_fixture, v_fixture, 0.0, np.asarray(t), np.asarray(v)))
    return playback.Column(iv["pulldown"], iv["pullup"], iv["gnd_clamp"], iv["power_clamp"], c_comp, vcc, edges["rising"], edges["falling"])


def thinned_iv(grid, curves, must):
    found = {}
    for name, curve in curves.items():
        chosen, _ = tables.place_iv(grid, [curve], 100, testbench.IV_TOLERANCE, must)
        found[name] = (grid[chosen], curve[chosen])
    return found


def thinned_vt(waves):
    found = {}
    for key, (t, v) in waves.items():
        chosen, _ = tables.place_vt(t, [v], 1000, testbench.VT_TOLERANCE)
        found[key] = (t[chosen], v[chosen])
    return found


def resampled(col, step):
    """The column with each V-t table read at a uniform time step, so that Ku and Kd are solved at that step."""
    def one(wave):
        r_fixture, v_fixture, c_fixture, t, v = wave
        count = int(round((t[-1] - t[0]) / step)) + 1
        grid = np.linspace(t[0], t[-1], count)
        return r_fixture, v_fixture, c_fixture, grid, np.interp(grid, t, v)

    return dataclasses.replace(col, rising=[one(wave) for wave in col.rising], falling=[one(wave) for wave in col.falling])


def fresh_tables(bench):
    """Full-resolution I-V curves on the extraction's grid and the four V-t runs, measured here as extract does."""
    corner = bench.corner
    result = {"iv": bench.iv_refined()}
    grid = extract.table_grid([result], [corner])
    curves = extract.iv_columns(result, corner, grid)
    waves, steps = {}, {}
    for edge, fixture in FIXTURES:
        found = bench.waveform(edge, study.fixture_voltage(bench, fixture))
        waves[(edge, fixture)] = (np.asarray(found[0], dtype=float), np.asarray(found[1], dtype=float))
        steps[f"{edge} {fixture}"] = float(found[2]) if len(found) > 2 else testbench.VT_STEP
    return grid, curves, waves, steps


def gate_segment(t, ngate, pgate):
    """(segment, thinning error as a share of the swing) of one recorded edge of both gates."""
    # PWL breakpoints in the quiet stretch after an edge stopped the stage deck with 'Timestep too small', so the
    # segment ends one point after the last one more than GATE_SETTLED off its final value
    moving = (np.abs(ngate - ngate[-1]) > GATE_SETTLED) | (np.abs(pgate - pgate[-1]) > GATE_SETTLED)
    end = min(int(np.flatnonzero(moving)[-1]) + 2, t.size) if moving.any() else 2
    t, ngate, pgate = t[:end], ngate[:end], pgate[:end]
    chosen, error = tables.place_vt(t, [ngate, pgate], GATE_PWL_POINTS, GATE_PWL_TOLERANCE)
    return (t[chosen], ngate[chosen], pgate[chosen]), error


def segments_of(wave, events, half):
    """The gate waveforms after each edge of a network run, on a time axis that starts at the c2p edge."""
    found, errors = {}, {}
    for at, edge in events[:2]:
        inside = (wave["t"] >= at) & (wave["t"] <= at + half)
        found[edge], errors[edge] = gate_segment(wave["t"][inside] - at, wave["ngate"][inside], wave["pgate"][inside])
    return found, errors


def gate_pwl(segments, events, stop):
    """PWL text of the N and P gates for stimulus edges [(time, edge)], held at the last value until stop."""
    times, ngate, pgate = playback.join_edges(segments, events, stop)
    times, ngate, pgate = np.append(times, stop), np.append(ngate, ngate[-1]), np.append(pgate, pgate[-1])
    keep = np.concatenate([[True], np.diff(times) > 1e-15])

    def text(values):
        pairs = [f"{x:.9g} {y:.9g}" for x, y in zip(times[keep], values[keep])]
        return "\n+ ".join(" ".join(pairs[start:start + 8]) for start in range(0, len(pairs), 8))

    return text(ngate), text(pgate)


class StageBench:
    """The Bench of the pad, with the transistor reference of run_point replaced by the output stage alone, its gates
    driven by recorded waveforms placed at the stimulus edges."""

    def __init__(self, bench, stage, segments):
        self.bench, self.stage, self.segments = bench, stage, segments
        self.events = None

    def __getattr__(self, name):
        return getattr(self.bench, name)

    def events_for(self, half):
        self.events = events_for(half)
        return self.events

    def run(self, name, commands, vectors, detail="", **values):
        if name != "playback_transistor.sp":
            return self.bench.run(name, commands, vectors, detail, **values)
        stop = float(commands[-1].split()[2])
        ngate, pgate = gate_pwl(self.segments, self.events, stop)
        return self.bench.run("study_stage_network.sp", commands, vectors, f"stage {detail}", network=values["network"],
                              network_file=values["network_file"], stage=self.stage, stage_name=study.stage_name(self.bench.pad),
                              ngate=ngate, pgate=pgate)


def stage_fixture(bench, stage, segments, edge, fixture, step=study.GATE_STEP, stop=study.GATE_STOP):
    """The output stage alone into an extraction fixture, its gates driven by the recorded edge from t = 0."""
    for _ in range(testbench.VT_DOUBLINGS + 1):
        ngate, pgate = gate_pwl(segments, [(0.0, edge)], stop)
        vectors = bench.run("study_stage_vt.sp", [f"tran {step:.4g} {stop:.4g} 0 {step:.4g}"], ["time", "pad"], f"stage {edge} into {fixture}",
                            stage=stage, stage_name=study.stage_name(bench.pad), ngate=ngate, pgate=pgate,
                            r_fixture=f"{bench.r_fixture:g}", v_fixture=f"{study.fixture_voltage(bench, fixture):.6g}")
        t, v = vectors["time"], vectors["pad"]
        swing = abs(v[-1] - v[0])
        if swing > 0 and np.ptp(v[t >= 0.75 * stop]) <= testbench.VT_SETTLED * swing:
            return t, v
        stop *= 2
    raise IscorrError(f"{bench.what('study_stage_vt.sp', edge)}: the stage had not settled after {stop / 2:.3g} s")


def failed(error):
    return {"failed": str(error)}


def gates_part(bench, nodes, result):
    """Crossings of both gates in the four fixtures and on the networks; the waveforms for the later parts."""
    fixture_waves, network_waves = {}, {}
    for edge, fixture in FIXTURES:
        key = f"{edge} {fixture}"
        try:
            wave = study.fixture_gates(bench, nodes, edge, fixture)
            fixture_waves[(edge, fixture)] = wave
            result["gates"][key] = gate_crossings(wave["t"], wave, 0.0, wave["t"][-1])
        except IscorrError as error:
            result["gates"][key] = failed(error)
    for name in GATE_NETWORKS:
        try:
            wave, events, stop = network_gates(bench, nodes, name)
        except IscorrError as error:
            result["gates"][f"rising {name}"] = result["gates"][f"falling {name}"] = failed(error)
            continue
        network_waves[name] = (wave, events)
        for index, (at, edge) in enumerate(events):
            until = events[index + 1][0] if index + 1 < len(events) else stop
            try:
                result["gates"][f"{edge} {name}"] = gate_crossings(wave["t"], wave, at, until)
            except IscorrError as error:
                result["gates"][f"{edge} {name}"] = failed(error)
    return fixture_waves, network_waves


def written_part(bench, model, column, c_comp, errors):
    """The model as written, and with the check's step, the Ku/Kd step or C_comp changed."""
    as_written = playback.column(model, column, c_comp)
    errors["as written"] = points(bench, as_written, GATE_NETWORKS)
    with halved_step():
        errors["check step halved"] = points(bench, as_written, ERROR_NETWORKS)
    errors[f"Ku/Kd at {KU_KD_STEP * 1e12:g} ps"] = points(bench, resampled(as_written, KU_KD_STEP), ERROR_NETWORKS)
    for share in CCOMP_SHARES:
        errors[f"C_comp {share - 1:+.0%}"] = points(bench, playback.column(model, column, c_comp * share), ERROR_NETWORKS)


def fresh_part(bench, c_comp, result):
    """Tables measured here as extract measures them, played back thinned as the writer thins them and at full
    resolution; the full I-V curves for the later parts."""
    corner = bench.corner
    grid, curves, waves, steps = fresh_tables(bench)
    result["fresh_vt_step"] = steps
    iv_full = {name: (grid, curve) for name, curve in curves.items()}
    iv_thin = thinned_iv(grid, curves, [0.0, corner.iovdd])
    vt_thin = thinned_vt(waves)
    result["table_points"] = {"iv thinned": {name: len(table[0]) for name, table in iv_thin.items()}, "iv full": len(grid),
                              "vt thinned": {" ".join(key): len(table[0]) for key, table in vt_thin.items()},
                              "vt full": {" ".join(key): len(table[0]) for key, table in waves.items()}}
    variants = {"fresh, thinned as written": (iv_thin, vt_thin), "fresh, V-t full": (iv_thin, waves),
                "fresh, I-V full": (iv_full, vt_thin), "fresh, both full": (iv_full, waves)}
    for label, (iv, vt) in variants.items():
        result["errors"][label] = points(bench, column_of(iv, vt, c_comp, corner.iovdd, bench.r_fixture), ERROR_NETWORKS)
    return iv_full


def stage_part(bench, stage, iv_full, c_comp, fixture_waves, network_waves, result):
    """The pad modelled from its fixtures at the gate step, on the pad and on its output stage alone driven by the
    gates that the pad has on each network; and the stage driven by the gates of one network, modelled from its
    own fixtures and from fixtures driven by the gates of the pad's fixtures."""
    corner, errors = bench.corner, result["errors"]
    pad_waves = {key: (wave["t"], wave["pad"]) for key, wave in fixture_waves.items()}
    pad_column = column_of(iv_full, pad_waves, c_comp, corner.iovdd, bench.r_fixture)
    errors["pad, fixtures at gate step"] = points(bench, pad_column, GATE_NETWORKS)
    errors["same model on the stage, network's own gates"] = found = []
    for name in GATE_NETWORKS:
        if name not in network_waves:
            found.append({"network": name, "failed": f"the gates on {name} were not recorded"})
            continue
        network_bench = StageBench(bench, stage, segments_of(*network_waves[name], checkpoint.FIRST_HALF)[0])
        found += points(network_bench, pad_column, [name], network_bench.events_for)

    wave, events = network_waves[DRIVE_NETWORK]
    segments, result["stage"]["gate_pwl_error"] = segments_of(wave, events, checkpoint.FIRST_HALF)
    stage_bench = StageBench(bench, stage, segments)
    own = {key: stage_fixture(bench, stage, segments, *key) for key in FIXTURES}
    errors["stage, own fixtures"] = points(stage_bench, column_of(iv_full, own, c_comp, corner.iovdd, bench.r_fixture),
                                           GATE_NETWORKS, stage_bench.events_for)

    borrowed, match = {}, {}
    for (edge, fixture), recorded in fixture_waves.items():
        other = "falling" if edge == "rising" else "rising"
        gates = {edge: gate_segment(recorded["t"], recorded["ngate"], recorded["pgate"])[0], other: segments[other]}
        borrowed[(edge, fixture)] = t, v = stage_fixture(bench, stage, gates, edge, fixture)
        match[f"{edge} {fixture}"] = float(np.max(np.abs(np.interp(recorded["t"], t, v) - recorded["pad"])) / np.ptp(recorded["pad"]) * 100)
    result["stage"]["fixture_match_pct"] = match
    errors["stage, gates of the pad's fixtures"] = points(stage_bench, column_of(iv_full, borrowed, c_comp, corner.iovdd, bench.r_fixture),
                                                          GATE_NETWORKS, stage_bench.events_for)


def bias_job(pad, corner_name):
    """Every run of the study for one pad and corner; a failed part is kept, and the parts that do not need it run."""
    started = time.time()
    bench, folder = study.bench_for("rise_bias", pad, corner_name)
    try:
        column = bench.corner.column
        model, path = study.model_of(bench.pad, column)
        c_comp = (model.c_comp_corner or {}).get(column)
        if c_comp is None or not np.isfinite(c_comp):
            raise IscorrError(f"{path} gives no [C Comp Corner] value in column {column}")
        source = Path(bench.netlist).read_text()
        nodes, stage = study.gate_nodes(bench.pad, source), study.output_stage(bench.pad, source)
        result = {"pad": bench.pad, "corner": corner_name, "column": column, "ibis": str(path), "c_comp": c_comp,
                  "gates": {}, "errors": {}, "stage": {}, "failed_parts": {}}

        fixture_waves, network_waves = gates_part(bench, nodes, result)
        try:
            written_part(bench, model, column, c_comp, result["errors"])
        except IscorrError as error:
            result["failed_parts"]["model as written"] = str(error)
        iv_full = None
        try:
            iv_full = fresh_part(bench, c_comp, result)
        except IscorrError as error:
            result["failed_parts"]["fresh tables"] = str(error)
        missing = [what for what, ready in (("fresh I-V curves", iv_full is not None), ("all four fixture runs", len(fixture_waves) == 4),
                                            (f"the gates on {DRIVE_NETWORK}", DRIVE_NETWORK in network_waves)) if not ready]
        if missing:
            result["failed_parts"]["pad and stage at the gate step"] = f"not run: {', '.join(missing)} failed"
        else:
            try:
                stage_part(bench, stage, iv_full, c_comp, fixture_waves, network_waves, result)
            except IscorrError as error:
                result["failed_parts"]["pad and stage at the gate step"] = str(error)
        result["seconds"] = time.time() - started
        return result
    finally:
        (folder / "ngspice.log").write_text(bench.session.log())


def report(results, write=print):
    for result in results:
        if "gates" not in result:
            write(f"{' at '.join(result['job'])}: failed: {result['failed']}")
            continue
        write(f"{result['pad']} at {result['corner']}, IBIS column {result['column']} of {result['ibis']}")
        write("\nCrossings after the c2p edge (ps) at shares of each gate's swing, and the pad's 50 %")
        heads = " ".join(f"{gate + ' ' + format(share, '.0%'):>7s}" for gate in ("P", "N") for share in GATE_SHARES)
        write(f"  {'edge and load':24s} {heads} {'pad 50%':>8s}")
        for edge in ("rising", "falling"):
            for key, times in result["gates"].items():
                if not key.startswith(edge):
                    continue
                if "failed" in times:
                    write(f"  {key:24s} failed: {times['failed']}")
                    continue
                shown = " ".join(f"{times[f'{gate} {share:.0%}'] * 1e12:7.1f}" for gate in ("pgate", "ngate") for share in GATE_SHARES)
                write(f"  {key:24s} {shown} {times['pad 50%'] * 1e12:8.1f}")
        write("\nRise and fall errors of each model against its transistor reference, whose rise time is given")
        write(f"  {'variant':44s} {'network':12s} {'step ps':>8s} {'rise ps':>8s} {'rise %':>8s} {'fall %':>8s}")
        for label, found in result["errors"].items():
            for entry in found:
                if "failed" in entry:
                    write(f"  {label:44s} {entry['network']:12s} failed: {entry['failed']}")
                    continue
                note = f"  {entry['failure']}" if entry["failure"] else ""
                ill = f"  ill-posed: {', '.join(entry['ill_posed'])}" if entry["ill_posed"] else ""
                write(f"  {label:44s} {entry['network']:12s} {entry['step'] * 1e12:8.2f} {entry['rise_s'] * 1e12:8.1f} {entry['errors']['rise_pct']:8.3f} "
                      f"{entry['errors']['fall_pct']:8.3f}{note}{ill}")
        if "fresh_vt_step" in result:
            write(f"\nfresh V-t runs at step (ps): {', '.join(f'{key} {value * 1e12:g}' for key, value in result['fresh_vt_step'].items())}")
            write(f"table points: {json.dumps(result['table_points'])}")
        match = result["stage"].get("fixture_match_pct", {})
        if match:
            write("stage driven by the pad's fixture gates against the pad in the same fixture, worst difference in % of the swing: "
                  + ", ".join(f"{key} {value:.3f}" for key, value in match.items()))
        for part, reason in result["failed_parts"].items():
            write(f"failed: {part}: {reason}")
        write(f"worked {result['seconds']:.0f} s")


def main(argv=None):
    options = argparse.ArgumentParser(description="rise-time bias of sg13g2_IOPadOut16mA by the output gates and the tables")
    options.add_argument("--pad", action="append", choices=study.PADS)
    options.add_argument("--corner", action="append", choices=study.CORNERS)
    options.add_argument("-j", "--jobs", type=int, default=study.MOST_JOBS)
    options.add_argument("-o", "--output", default=str(study.STUDY / "rise_bias.json"))
    options = options.parse_args(argv)
    jobs = max(1, min(options.jobs, study.MOST_JOBS))
    started = time.time()
    arguments = [(pad, corner) for pad in options.pad or (PAD,) for corner in options.corner or (CORNER,)]
    results = study.gather(bias_job, arguments, jobs)
    output = Path(options.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    tree = study.revision()
    output.write_text(json.dumps({"command": " ".join(sys.argv), "revision": tree, "seconds": time.time() - started, "results": results},
                                 indent=1, default=float) + "\n")
    report(results)
    print(f"\n{len(arguments)} pad and corner jobs on {jobs} workers in {time.time() - started:.0f} s at {tree}; raw numbers in {output}")
    return 1 if any("failed" in result for result in results) else 0


if __name__ == "__main__":
    sys.exit(main())
