import argparse
import dataclasses
import json
import math
import sys
import time
import traceback
from pathlib import Path

import numpy as np

# the project root, because an editable install may point at another checkout
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from iscorr import IscorrError, check, checkpoint, kit, metrics, netlist, networks, playback, tables, testbench  # noqa: E402
from iscorr.ibis import parser  # noqa: E402
from iscorr.spice import Session  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import output_stage_fit  # noqa: E402

POINTS = ("sg13g2_IOPadOut16mA:slow:thevenin_midrail", "sg13g2_IOPadOut16mA:fast:pullup_iovdd", "sg13g2_IOPadOut4mA:typ:thevenin_midrail",
          "sg13g2_IOPadOut4mA:fast:load_150r")
TERMINATIONS = kit.ROOT / "tests" / "cases" / "terminations"
OUTPUT = kit.ROOT / "build" / "study"
WORKERS = 2
RELTOL = 1e-4
TOLERANCE_SHARE = 10
THINNED_POINTS = 1000
THINNING_TOLERANCE = 1e-6
TIMING = ("rise", "fall", "duty")
EDGES = ("rising", "falling")
RAILS = (0.0, 1.0)

# Reruns of the reference as (share of its step, reltol or None for the default). The step and reltol are also
# changed alone, to tell which of them moves a reference. ngspice stops some points with 'Timestep too small'
# at one step and not at the next (sg13g2_IOPadOut16mA at fast on terminated_line at a quarter), so an eighth
# is run as well.
RERUNS = ((4, RELTOL), (8, RELTOL), (4, None), (1, RELTOL))
VT_STEP_SHARE = 4

# fixtures as (ohm, share of iovdd)
STANDARD = ((testbench.R_FIXTURE, 0.0), (testbench.R_FIXTURE, 1.0))
PAIRS = {
    "150 ohm to 0 V and iovdd": ((150.0, 0.0), (150.0, 1.0)),
    "25 ohm to 0 V and iovdd": ((25.0, 0.0), (25.0, 1.0)),
    "50 ohm to 0 V and iovdd/2": ((50.0, 0.0), (50.0, 0.5)),
    "50 ohm to iovdd/2 and iovdd": ((50.0, 0.5), (50.0, 1.0)),
}


class StudyError(IscorrError):
    pass


@dataclasses.dataclass(frozen=True)
class StudyPoint:
    pad: str
    corner: str
    network: Path


def study_point(text):
    """PAD:CORNER:NETWORK, where NETWORK is a file or the stem of one under tests/cases/terminations."""
    parts = text.split(":")
    if len(parts) != 3 or not all(parts):
        raise StudyError(f"a study point is PAD:CORNER:NETWORK, got {text!r}")
    pad, corner, network = parts
    pad, _ = kit.built_pad(pad)
    kit.corner(corner)
    path = Path(network)
    if not path.suffix:
        path = TERMINATIONS / f"{network}.cir"
    networks.read_network(path)
    return StudyPoint(pad, corner, path.resolve())


def fixture_name(fixture):
    ohms, share = fixture
    rail = {0.0: "0 V", 1.0: "iovdd", 0.5: "iovdd/2"}.get(share, f"{share:g} iovdd")
    return f"{ohms:g} ohm to {rail}"


def move_pct(value, reference):
    if not (math.isfinite(value) and math.isfinite(reference)) or reference == 0:
        raise StudyError(f"a relative move needs finite values and a non-zero reference, got {value:g} against {reference:g}")
    return (value - reference) / reference * 100


def largest_difference(first, second):
    """(a - b, time) of the largest |a - b| on the union of time points that both cover; the earliest of equals wins."""
    for (t, values), name in ((first, "first"), (second, "second")):
        if t is None or values is None or len(t) < 2 or len(t) != len(values):
            raise StudyError(f"the {name} curve needs at least two time points with one value each")
        if not (np.all(np.isfinite(t)) and np.all(np.isfinite(values))):
            raise StudyError(f"the {name} curve holds NaN or inf")
        if np.any(np.diff(t) <= 0):
            raise StudyError(f"the time points of the {name} curve do not increase")
    (t_a, a), (t_b, b) = first, second
    start, stop = max(t_a[0], t_b[0]), min(t_a[-1], t_b[-1])
    if not stop > start:
        raise StudyError("the two curves share no time span")
    times = np.union1d(t_a, t_b)
    times = times[(times >= start) & (times <= stop)]
    difference = np.interp(times, t_a, a) - np.interp(times, t_b, b)
    index = int(np.argmax(np.abs(difference)))
    return float(difference[index]), float(times[index])


def pick_pair(waves, pair):
    """The two (r_fixture, v_fixture, c_fixture, t, v) waves of a fixture pair, from {fixture: wave} of one edge."""
    missing = [fixture_name(fixture) for fixture in pair if fixture not in waves]
    if missing:
        raise StudyError(f"no waveform into {' nor '.join(missing)}")
    return [waves[fixture] for fixture in pair]


def largest_over_pairs(pairs):
    """{coefficient: (pair, difference, time)} of the largest Ku and Kd difference over the pairs of one edge."""
    found = {}
    for name in ("ku", "kd"):
        pair, difference = metrics.worst({pair: entry[name] for pair, entry in pairs.items()})
        found[name] = (pair, difference, pairs[pair][f"{name}_at"])
    return found


def pair_differences(col, waves, pairs, edge):
    """{pair: differences} of each pair's Ku(t) and Kd(t) less the standard pair's, on one edge."""
    t, ku, kd = playback._solve_two(col, pick_pair(waves, STANDARD), edge)
    found = {}
    for name, pair in pairs.items():
        t_other, ku_other, kd_other = playback._solve_two(col, pick_pair(waves, pair), edge)
        ku_difference, ku_at = largest_difference((t_other, ku_other), (t, ku))
        kd_difference, kd_at = largest_difference((t_other, kd_other), (t, kd))
        found[name] = {"ku": ku_difference, "ku_at": ku_at, "kd": kd_difference, "kd_at": kd_at}
    return found


def thin(t, v, max_points, tolerance):
    """A V-t table of at most max_points of a waveform, and its worst interpolation error in % of the swing."""
    t, index = np.unique(np.asarray(t, dtype=float), return_index=True)
    v = np.asarray(v, dtype=float)[index]
    chosen, error = tables.place_vt(t, [v], max_points, tolerance)
    return t[chosen], v[chosen], error * 100


def swing_share(first, second):
    """The largest distance between two runs of a waveform, in % of the second one's swing."""
    difference, _ = largest_difference(first, second)
    return abs(difference) / float(np.ptp(second[1])) * 100


def events_for(half):
    return [(checkpoint.FIRST_EDGE, "rising"), (checkpoint.FIRST_EDGE + half, "falling"), (checkpoint.FIRST_EDGE + 2 * half, "rising")]


def transistor_wave(bench, point, half, step):
    """The transistor deck of run_point at a given half period and maximum step."""
    events = events_for(half)
    stop = checkpoint.FIRST_EDGE + 2.5 * half
    enable = "vc2p_en c2p_en 0 {vdd}" if "c2p_en" in bench.ports else ""
    vectors = bench.run("playback_transistor.sp", [f"tran {step / 10:.4g} {stop:.6g} 0 {step:.4g}"], ["time", "probe"],
                        f"on {point.network.stem} at step {step * 1e12:.4g} ps", network=point.network.stem,
                        network_file=point.network, stimulus=playback.stimulus(events, bench.corner.vdd, testbench.EDGE, stop),
                        enable=enable, ports=" ".join(bench.ports))
    return vectors["time"], vectors["probe"]


def model_wave(bench, col, point, half, step, reltol=None):
    """The model deck of run_point; the deck has no header, so a reltol follows the behavioural subcircuit."""
    events = events_for(half)
    stop = checkpoint.FIRST_EDGE + 2.5 * half
    solved, _ = playback.switching(col)
    ku, kd = playback.coefficients(solved, events, stop)
    behavioural = playback.subcircuit(col) + (f"\n.option reltol={reltol:g}" if reltol else "")
    vectors = bench.run("playback_model.sp", [f"tran {step / 10:.4g} {stop:.6g} 0 {step:.4g}"], ["time", "probe"],
                        f"model on {point.network.stem} at step {step * 1e12:.4g} ps", header="", model=bench.pad,
                        column=bench.corner.column, network=point.network.stem, iovdd=f"{bench.corner.iovdd:g}",
                        network_file=point.network, behavioural=behavioural, ku=ku, kd=kd)
    return vectors["time"], vectors["probe"]


def vt_wave(bench, edge, v_fixture, stop, step):
    """The V-t deck of Bench.waveform at a given stop time and maximum step, without its loops."""
    vdd = bench.corner.vdd
    first, second = (0, vdd) if edge == "rising" else (vdd, 0)
    enable = "vc2p_en c2p_en 0 {vdd}" if "c2p_en" in bench.ports else ""
    commands = [f"alter vfixture dc={v_fixture:.6g}",
                f"alter @vc2p[pulse] = [ {first:.6g} {second:.6g} 0 {testbench.EDGE:.6g} {testbench.EDGE:.6g} 1 2 ]",
                f"tran {step:.4g} {stop:.4g} 0 {step:.4g}"]
    vectors = bench.run("vt.sp", commands, ["time", "pad"], f"{edge} into {v_fixture:g} V at step {step * 1e12:.4g} ps",
                        ports=" ".join(bench.ports), edge=f"{testbench.EDGE:.6g}", enable=enable, r_fixture=f"{bench.r_fixture:g}")
    return vectors["time"], vectors["pad"]


def fixture_wave(bench, edge, v_fixture):
    """(t, v, step) of Bench.waveform, which returns (t, v) or, once it converges its step, a VtWaveform."""
    wave = bench.waveform(edge, v_fixture)
    return np.asarray(wave[0]), np.asarray(wave[1]), float(getattr(wave, "step", testbench.VT_STEP))


def with_reltol(bench, reltol=RELTOL):
    # The option goes into the deck text: the session keeps a loaded deck, so an option command would carry
    # over into later runs of the same deck.
    if reltol is None:
        return bench
    return dataclasses.replace(bench, header=bench.header + f".option reltol={reltol:g}\n")


def errors_of(point):
    return {key: point.errors[key] for key in checkpoint.ERROR_KEYS.values()}


def played(bench, col, point):
    solved, _ = playback.switching(col)
    found = checkpoint.run_point(bench, col, solved, point.network, events_for, testbench.EDGE)
    if found.failure:
        raise StudyError(found.failure)
    return found


def model_file(folder, pad, column):
    """The pad's file in folder, or the one under folder/full when the column is NA in the first."""
    for path in (folder / kit.file_name(pad), folder / "full" / kit.file_name(pad)):
        if path.is_file():
            component = parser.parse(path)
            model = next((model for name, model in component.models.items() if name.lower() == pad.lower()), None)
            if model is None:
                raise StudyError(f"{path}: no [Model] {pad}")
            if check.has_column(model, column):
                return path, model
    raise StudyError(f"no IBIS file of {pad} with a {column} column in {folder} or {folder / 'full'}")


def bounds():
    found = kit.bounds()
    return {metric: found[figure][1] for figure, metric in check.FIGURES.items()}


def part(result, name, work):
    """One part of a study point; a failure is kept with its message and the other parts go on."""
    try:
        result[name] = work()
    except IscorrError as error:
        result[name] = {"failed": str(error)}


def study_job(point, ibis_folder, fixtures, output):
    """One worker: every part of one study point, in its own process, session and run folder."""
    corner = kit.corner(point.corner)
    _, ports = kit.pad(point.pad)
    folder = Path(output) / "runs" / point.pad / point.corner / point.network.stem
    # The session root places only the cache, which stays under the study's folder.
    session = Session(folder, f"{point.pad} at {point.corner}: ", Path(output))
    result = {"pad": point.pad, "corner": point.corner, "network": point.network.stem, "network_file": str(point.network)}
    started = time.time()
    try:
        bench = testbench.Bench(session, point.pad, ports, corner, corner.header(), netlist.require(kit.ROOT))
        path, model = model_file(Path(ibis_folder), point.pad, corner.column)

        def measure_all():
            return {other.column: testbench.Bench(session, point.pad, ports, other, other.header(), bench.netlist).ccomp_ramp()
                    for other in kit.corners().values()}

        c_comp, pairing = check.ccomp_for_corner(model, corner.column, measure_all)
        col = playback.column(model, corner.column, c_comp)
        result.update(ibis=str(path), column=corner.column, c_comp=c_comp, pairing=pairing)

        # written tables
        base = played(bench, col, point)
        result["written"] = {"half": base.half, "step": base.step, "errors": errors_of(base),
                             "transistor": dataclasses.asdict(base.transistor), "model": dataclasses.asdict(base.model),
                             "ill_posed": {key: value for key, value in base.ill_posed.items() if value}}
        limit = bounds()
        result["misses"] = [metric for metric, key in checkpoint.ERROR_KEYS.items() if abs(base.errors[key]) > limit[metric]]

        # studies
        part(result, "converged", lambda: converged_reference(bench, col, point, base))
        sources = {}
        part(result, "vt_tables", lambda: finer_tables(bench, col, point, model, base, sources))
        if fixtures:
            part(result, "fixture_pairs", lambda: fixture_pairs(bench, col, sources.get("extraction", {})))
    except IscorrError as error:
        result["failed"] = str(error)
    except Exception:
        result["failed"] = traceback.format_exc()
    finally:
        (folder / "ngspice.log").write_text(session.log())
    result["seconds"] = time.time() - started
    result["simulations"] = session.runs
    return result


def converged_reference(bench, col, point, base):
    """(a) The transistor deck again at a smaller maximum step or a tighter reltol, and the model deck beside it."""
    t, v = transistor_wave(bench, point, base.half, base.step)
    windows = metrics.windows(t, v, checkpoint.FIRST_EDGE, base.half)
    if metrics.measure(t, v, windows) != base.transistor:
        raise StudyError("the study's copy of the transistor deck does not reproduce the reference of run_point")
    if metrics.measure(*model_wave(bench, col, point, base.half, base.step), windows) != base.model:
        raise StudyError("the study's copy of the model deck does not reproduce the playback of run_point")

    def rerun(share, reltol):
        step = base.step / share
        t, v = transistor_wave(with_reltol(bench, reltol), point, base.half, step)
        windows = metrics.windows(t, v, checkpoint.FIRST_EDGE, base.half)
        found = metrics.measure(t, v, windows)
        moves = {name: move_pct(getattr(found, name), getattr(base.transistor, name)) for name in TIMING}
        moves |= {f"{name}_mv": (getattr(found, name) - getattr(base.transistor, name)) * 1e3 for name in ("high", "low")}
        entry = {"share": share, "step": step, "reltol": reltol, "points": len(t), "transistor": dataclasses.asdict(found),
                 "moves": moves, "errors_against_written_model": metrics.errors(found, base.model)}
        model = metrics.measure(*model_wave(bench, col, point, base.half, step, reltol), windows)
        entry |= {"model": dataclasses.asdict(model), "errors": metrics.errors(found, model),
                  "model_moves": {name: move_pct(getattr(model, name), getattr(base.model, name)) for name in TIMING}}
        return entry

    runs = {}
    for share, reltol in RERUNS:
        part(runs, rerun_name(share, reltol), lambda: rerun(share, reltol))
    return runs


def rerun_name(share, reltol):
    return f"step/{share}" + (f" reltol {reltol:g}" if reltol else "")


def finer_tables(bench, col, point, model, base, sources):
    """(d) The point played back with V-t tables rebuilt from fresh 50 ohm fixture runs at several resolutions.

    coarse holds runs at testbench.VT_STEP, from which the current files were written, extraction the runs of
    Bench.waveform as it stands, and converged runs at a quarter of that step with the tighter reltol."""
    iovdd = bench.corner.iovdd
    for edge in EDGES:
        for wave, share in zip(getattr(model, edge), RAILS):
            if wave.r_fixture != testbench.R_FIXTURE or abs(wave.fixture_voltage(bench.corner.column) - share * iovdd) > 1e-9:
                raise StudyError(f"the written {edge} waveforms are not the standard pair of 50 ohm to 0 V and iovdd")

    # fixture runs
    for name in ("coarse", "extraction", "converged"):
        sources[name] = {}
    steps = {}
    for edge in EDGES:
        for share in RAILS:
            t, v, step = fixture_wave(bench, edge, share * iovdd)
            if not all(map(np.array_equal, vt_wave(bench, edge, share * iovdd, t[-1], step), (t, v))):
                raise StudyError("the study's copy of the V-t deck does not reproduce Bench.waveform")
            sources["extraction"][edge, share] = (t, v)
            sources["coarse"][edge, share] = vt_wave(bench, edge, share * iovdd, t[-1], testbench.VT_STEP)
            sources["converged"][edge, share] = vt_wave(with_reltol(bench), edge, share * iovdd, t[-1], step / VT_STEP_SHARE)
            steps[f"{edge}_{share:g}"] = {"extraction": step, "converged": step / VT_STEP_SHARE}

    distances = {}
    for edge in EDGES:
        for (_, _, _, t_table, v_table), share in zip(getattr(col, edge), RAILS):
            distances[f"{edge}_{share:g}"] = {name: swing_share((t_table, v_table), runs[edge, share]) for name, runs in sources.items()}
    moves = {f"{edge}_{share:g}": {name: swing_share(sources[name][edge, share], sources["converged"][edge, share])
                                   for name in ("coarse", "extraction")} for edge, share in sources["converged"]}

    def variant(source, max_points, tolerance):
        waves, made = {edge: [] for edge in EDGES}, {}
        for edge in EDGES:
            for share in RAILS:
                t_table, v_table, error = thin(*sources[source][edge, share], max_points, tolerance)
                waves[edge].append((testbench.R_FIXTURE, share * iovdd, 0.0, t_table, v_table))
                made[f"{edge}_{share:g}"] = {"points": len(t_table), "error_pct": error}
        found = played(bench, dataclasses.replace(col, rising=waves["rising"], falling=waves["falling"]), point)
        if (found.half, found.step, found.transistor) != (base.half, base.step, base.transistor):
            raise StudyError("the transistor reference of a rebuilt table differs from that of the written tables")
        return {"source": source, "max_points": max_points, "tolerance_pct": tolerance * 100, "tables": made, "errors": errors_of(found)}

    # rebuilt tables
    plan = {"coarse": ("coarse", THINNED_POINTS, testbench.VT_TOLERANCE),
            "coarse_tighter": ("coarse", THINNED_POINTS, testbench.VT_TOLERANCE / TOLERANCE_SHARE)}
    if any(entry["extraction"] != testbench.VT_STEP for entry in steps.values()):
        plan |= {"extraction": ("extraction", THINNED_POINTS, testbench.VT_TOLERANCE),
                 "extraction_tighter": ("extraction", THINNED_POINTS, testbench.VT_TOLERANCE / TOLERANCE_SHARE)}
    plan["converged_thinned"] = ("converged", THINNED_POINTS, THINNING_TOLERANCE)
    found = {"steps": steps, "coarse_step": testbench.VT_STEP, "table_distance_pct": distances, "run_moves_pct": moves,
             "variants": {"written": {"errors": errors_of(base), "tables": {
                 f"{edge}_{share:g}": {"points": len(wave[3])} for edge in EDGES for wave, share in zip(getattr(col, edge), RAILS)}}}}
    for name, arguments in plan.items():
        part(found["variants"], name, lambda: variant(*arguments))
    return found


def fixture_pairs(bench, col, standard):
    """(b) Ku(t) and Kd(t) of other fixture pairs less those of the standard pair, all from Bench.waveform."""
    iovdd = bench.corner.iovdd
    fixtures = sorted({fixture for pair in (STANDARD, *PAIRS.values()) for fixture in pair})
    found = {}
    for edge in EDGES:
        waves = {}
        for ohms, share in fixtures:
            if ohms == testbench.R_FIXTURE and (edge, share) in standard:
                t, v = standard[edge, share]
            else:
                t, v, _ = fixture_wave(dataclasses.replace(bench, r_fixture=ohms), edge, share * iovdd)
            waves[ohms, share] = (ohms, share * iovdd, 0.0, t, v)
        found[edge] = pair_differences(col, waves, PAIRS, edge)
    return found


def failures(entry, where=()):
    """(where, message) of every failed part of a result."""
    if not isinstance(entry, dict):
        return []
    found = [(" / ".join(where), entry["failed"])] if "failed" in entry else []
    for key, value in entry.items():
        found += failures(value, (*where, str(key)))
    return found


def worst_point(results, limit):
    """The result whose timing error is largest against its bound."""
    scored = [(max(abs(result["written"]["errors"][f"{name}_pct"]) / limit[name] for name in TIMING), index)
              for index, result in enumerate(results) if "written" in result]
    return results[max(scored)[1]] if scored else None


def shown_path(text):
    path = Path(text)
    return str(path.relative_to(kit.ROOT)) if path.is_relative_to(kit.ROOT) else text


def variant_label(name, entry):
    if name == "written":
        return "written file"
    source = entry.get("source") or name.removesuffix("_tighter").removesuffix("_thinned")
    if source == "coarse":
        step = f"{1e12 * testbench.VT_STEP:g} ps runs"
    elif source == "extraction":
        step = "runs of Bench.waveform"
    else:
        step = f"{VT_STEP_SHARE}x finer runs"
    if "failed" in entry:
        return step
    if source == "converged":
        return f"{step}, at most {entry['max_points']} points"
    return f"{step}, {entry['tolerance_pct']:g} % of the swing"


def report(results, seconds, workers, stream):
    write = stream.write
    limit = bounds()
    write(f"Termination study of {len(results)} point{'s' if len(results) != 1 else ''} on {workers} worker"
          f"{'s' if workers != 1 else ''}, {seconds:.0f} s\n")

    write("\nStudy points with the written tables (model less transistor)\n")
    write(f"  {'pad':20s} {'corner':6s} {'network':16s} {'half ns':>7s} {'step ps':>7s} {'rise %':>7s} {'fall %':>7s} "
          f"{'duty %':>7s} {'high mV':>8s} {'low mV':>8s}  file\n")
    for result in results:
        if "written" not in result:
            continue
        written, errors = result["written"], result["written"]["errors"]
        write(f"  {result['pad']:20s} {result['corner']:6s} {result['network']:16s} {written['half'] * 1e9:7.0f} "
              f"{written['step'] * 1e12:7.2f} {errors['rise_pct']:+7.2f} {errors['fall_pct']:+7.2f} {errors['duty_pct']:+7.2f} "
              f"{errors['high_mv']:+8.2f} {errors['low_mv']:+8.2f}  {shown_path(result['ibis'])}\n")
        if result["misses"]:
            write(f"  {'':44s} misses its bound: {', '.join(result['misses'])}\n")
    worst = worst_point(results, limit)
    if worst:
        write(f"  worst point: {worst['pad']} {worst['corner']} {worst['network']}\n")

    write("\n(a) Transistor and model decks rerun at a smaller maximum step or reltol: moves against the run of the written\n"
          "    tables, and the model's errors with both decks rerun\n")
    write(f"  {'pad':20s} {'corner':6s} {'network':16s} {'rerun':21s} {'step ps':>7s} {'fall ns':>8s} {'fall %':>8s} {'rise %':>8s} "
          f"{'duty %':>8s} {'high mV':>8s} {'low mV':>8s} {'model fall %':>12s} {'fall error %':>12s} {'rise error %':>12s}\n")
    for result in results:
        runs = result.get("converged")
        if runs is None:
            continue
        lead = f"  {result['pad']:20s} {result['corner']:6s} {result['network']:16s}"
        if "failed" in runs:
            write(f"{lead} failed: {runs['failed']}\n")
            continue
        for name, entry in runs.items():
            if "failed" in entry:
                write(f"{lead} {name:21s} failed: {entry['failed'].split(': ngspice: ')[-1]}\n")
                continue
            moves = entry["moves"]
            write(f"{lead} {name:21s} {entry['step'] * 1e12:7.3f} {entry['transistor']['fall'] * 1e9:8.4f} {moves['fall']:+8.3f} "
                  f"{moves['rise']:+8.3f} {moves['duty']:+8.3f} {moves['high_mv']:+8.3f} {moves['low_mv']:+8.3f} "
                  f"{entry['model_moves']['fall']:+12.3f} {entry['errors']['fall_pct']:+12.2f} {entry['errors']['rise_pct']:+12.2f}\n")

    write("\n(b) Ku and Kd of other fixture pairs less those of the 50 ohm pair to 0 V and iovdd, largest over each edge\n")
    write(f"  {'pad':20s} {'corner':6s} {'pair':28s} {'edge':8s} {'Ku':>7s} {'at ns':>7s} {'Kd':>7s} {'at ns':>7s}\n")
    for result in results:
        entry = result.get("fixture_pairs")
        if entry is None:
            continue
        if "failed" in entry:
            write(f"  {result['pad']:20s} {result['corner']:6s} failed: {entry['failed']}\n")
            continue
        for edge, pairs in entry.items():
            for name, found in pairs.items():
                write(f"  {result['pad']:20s} {result['corner']:6s} {name:28s} {edge:8s} {found['ku']:+7.3f} "
                      f"{found['ku_at'] * 1e9:7.3f} {found['kd']:+7.3f} {found['kd_at'] * 1e9:7.3f}\n")
    write("  largest over the pairs\n")
    for result in results:
        entry = result.get("fixture_pairs")
        if entry is None or "failed" in entry:
            continue
        for edge, pairs in entry.items():
            for name, (pair, difference, at) in largest_over_pairs(pairs).items():
                write(f"  {result['pad']:20s} {result['corner']:6s} {edge:8s} {'Ku' if name == 'ku' else 'Kd'} {difference:+7.3f} "
                      f"at {at * 1e9:.3f} ns, {pair}\n")

    write("\n(d) Playback with V-t tables rebuilt from fresh 50 ohm fixture runs (model less transistor)\n")
    write(f"  {'pad':20s} {'corner':6s} {'network':16s} {'tables':42s} {'points':>9s} {'fall %':>7s} {'rise %':>7s}\n")
    for result in results:
        entry = result.get("vt_tables")
        if entry is None:
            continue
        lead = f"  {result['pad']:20s} {result['corner']:6s} {result['network']:16s}"
        if "failed" in entry:
            write(f"{lead} failed: {entry['failed']}\n")
            continue
        for name, variant in entry["variants"].items():
            label = variant_label(name, variant)
            if "failed" in variant:
                write(f"{lead} {label:42s} failed: {variant['failed']}\n")
                continue
            counts = [table["points"] for table in variant["tables"].values()]
            write(f"{lead} {label:42s} {min(counts):4d}-{max(counts):<4d} {variant['errors']['fall_pct']:+7.2f} "
                  f"{variant['errors']['rise_pct']:+7.2f}\n")
        steps = ", ".join(f"{step * 1e12:g} ps" for step in sorted({value["extraction"] for value in entry["steps"].values()}))
        moves = {name: max(value[name] for value in entry["run_moves_pct"].values()) for name in ("coarse", "extraction")}
        distances = {name: max(value[name] for value in entry["table_distance_pct"].values()) for name in ("coarse", "extraction")}
        write(f"  {'':44s} runs less the {VT_STEP_SHARE}x finer runs: {testbench.VT_STEP * 1e12:g} ps runs {moves['coarse']:.3f} %, "
              f"runs of Bench.waveform ({steps}) {moves['extraction']:.3f} % of the swing\n")
        write(f"  {'':44s} written tables less the runs: {testbench.VT_STEP * 1e12:g} ps runs {distances['coarse']:.3f} %, "
              f"runs of Bench.waveform {distances['extraction']:.3f} % of the swing\n")

    found = [(f"{result['pad']} {result['corner']} {result['network']}{' / ' + where if where else ''}", message)
             for result in results for where, message in failures(result)]
    write("\nFailed runs\n" + ("" if found else "  none\n"))
    for where, message in found:
        write(f"  {where}: {message.strip().splitlines()[-1]}\n")


def run_jobs(jobs, workers):
    def failed(job, reason):
        point = job[0]
        return {"pad": point.pad, "corner": point.corner, "network": point.network.stem, "failed": f"the worker stopped: {reason}"}

    return output_stage_fit.gather(study_job, jobs, workers, failed)


def main(argv=None):
    arguments = argparse.ArgumentParser(description="termination study of the two-table IBIS form")
    arguments.add_argument("points", nargs="*", metavar="PAD:CORNER:NETWORK", help=f"study points (default {' '.join(POINTS)})")
    arguments.add_argument("--ibis", default=str(kit.ROOT / "build" / "ibis"), help="folder of the IBIS files, read only")
    arguments.add_argument("-o", "--output", default=str(OUTPUT))
    arguments.add_argument("-j", "--jobs", type=int, default=WORKERS, help=f"worker processes, at most {WORKERS}")
    options = arguments.parse_args(argv)
    try:
        if not 1 <= options.jobs <= WORKERS:
            raise StudyError(f"the study runs on 1 to {WORKERS} worker processes, got {options.jobs}")
        points = [study_point(text) for text in options.points or POINTS]
        netlist.require(kit.ROOT)
    except IscorrError as error:
        print(f"termination_study: {error}", file=sys.stderr)
        return 2
    output = Path(options.output).resolve()
    output.mkdir(parents=True, exist_ok=True)
    jobs, seen = [], set()
    for point in points:
        jobs.append((point, options.ibis, (point.pad, point.corner) not in seen, str(output)))
        seen.add((point.pad, point.corner))
    started = time.time()
    results = run_jobs(jobs, options.jobs)
    seconds = time.time() - started
    data = {"command": " ".join(["bench/termination_study.py", *(sys.argv[1:] if argv is None else argv)]), "seconds": seconds,
            "workers": options.jobs, "points": results}
    (output / "termination_study.json").write_text(json.dumps(data, indent=1, default=float) + "\n")
    report(results, seconds, options.jobs, sys.stdout)
    print(f"\nraw numbers in {output / 'termination_study.json'}")
    return 1 if any(failures(result) for result in results) else 0


if __name__ == "__main__":
    sys.exit(main())
