import argparse
import json
import math
import re
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from iscorr import IscorrError, cli, kit, netlist, tables, testbench
from iscorr.ibis import parser

PADS = ("sg13g2_IOPadOut4mA", "sg13g2_IOPadOut16mA")
CORNERS = ("typ", "slow", "fast")
STUDY = ROOT / "build" / "study"
IBIS = ROOT / "build" / "ibis"
# A 1 ps maximum step stopped tline_probe with 'Timestep too small'. On the other gate networks 5 ps moved the
# P gate's 50 % crossing by less than 0.3 ps from 1 ps.
GATE_STEP = 5e-12
GATE_STOP = 20e-9
SWEEP_STEP = 0.005
MOST_JOBS = 2
FIXTURES = (("falling", "ground"), ("falling", "iovdd"), ("rising", "ground"), ("rising", "iovdd"))


def ibis_file(pad, column):
    # a pad with a left-out corner keeps every column only in its full file
    full = IBIS / "full" / kit.file_name(pad)
    return full if full.is_file() else IBIS / kit.file_name(pad)


def model_of(pad, column):
    """The pad's [Model] in the IBIS file that holds its column."""
    path = ibis_file(pad, column)
    component = parser.parse(path)
    for name, model in component.models.items():
        if name.lower() == pad.lower():
            return model, path
    raise IscorrError(f"{path} has no [Model] {pad}")


def table_of(model, name, column):
    """(x, y) of one I-V table column in ascending x, or None when the model has no such table."""
    table = getattr(model, name)
    if table is None:
        return None
    y = np.asarray(table.column(column), dtype=float)
    if not np.isfinite(y).any():
        raise IscorrError(f"[{name}] of {model.name} is NA in column {column}")
    x = np.asarray(table.x, dtype=float)
    keep = np.isfinite(y)
    order = np.argsort(x[keep])
    return x[keep][order], y[keep][order]


def vcc_of(model, column):
    value = (model.pullup_reference or model.voltage_range or {}).get(column)
    if value is None or not math.isfinite(value):
        raise IscorrError(f"{model.name} gives no [Voltage Range] in column {column}")
    return float(value)


def current(table, at):
    if table is None:
        return np.zeros_like(np.asarray(at, dtype=float))
    return tables.interpolate(*table, at)


def fit(v, swept, vcc, pullup, pulldown, gnd_clamp=None, power_clamp=None):
    """(Ku, Kd, fitted current) of swept = Ku pullup(vcc - v) + Kd pulldown(v) + clamps, currents into the pad."""
    if pullup is None or pulldown is None:
        raise IscorrError("the fit needs both the pull-up and the pull-down table")
    v, swept = np.asarray(v, dtype=float), np.asarray(swept, dtype=float)
    if v.size < 2 or v.shape != swept.shape or not np.all(np.isfinite(swept)):
        raise IscorrError(f"the fit needs one finite current per swept voltage, got {v.size} voltages and {swept.size} currents")
    basis = np.column_stack([current(pullup, vcc - v), current(pulldown, v)])
    clamps = current(gnd_clamp, v) + current(power_clamp, vcc - v)
    (ku, kd), *_ = np.linalg.lstsq(basis, swept - clamps, rcond=None)
    return float(ku), float(kd), basis @ np.array([ku, kd]) + clamps


def worst_miss(v, swept, fitted):
    """{"v", "miss_a", "miss_pct"}: fit minus sweep, in % of the largest swept current; the first of equals wins."""
    v, swept, fitted = (np.asarray(array, dtype=float) for array in (v, swept, fitted))
    if v.size == 0 or v.shape != swept.shape or v.shape != fitted.shape:
        raise IscorrError("the worst miss needs a swept and a fitted current at every swept voltage")
    scale = float(np.max(np.abs(swept)))
    if not scale > 0:
        raise IscorrError("the swept current is zero everywhere")
    miss = fitted - swept
    index = int(np.argmax(np.abs(miss)))
    return {"v": float(v[index]), "miss_a": float(miss[index]), "miss_pct": float(miss[index] / scale * 100)}


def crossing(t, v, share=0.5, start=None, stop=None):
    """When v first crosses its value at start plus share of its move to the value at stop, on its way there."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    first = 0 if start is None else int(np.searchsorted(t, start))
    last = t.size if stop is None else int(np.searchsorted(t, stop, side="right"))
    t, v = t[first:last], v[first:last]
    if t.size < 2:
        raise IscorrError("a crossing needs at least two time points")
    move = v[-1] - v[0]
    if move == 0:
        raise IscorrError("the waveform does not move, so it has no crossing")
    level = v[0] + share * move
    beyond = (v - level) * np.sign(move) >= 0
    index = int(np.argmax(beyond))
    if index == 0:
        raise IscorrError(f"the waveform starts beyond {level:.4g} V")
    return float(t[index - 1] + (level - v[index - 1]) * (t[index] - t[index - 1]) / (v[index] - v[index - 1]))


def gate_nodes(pad, source):
    """The pad's N and P gate nets, as its output-stage lines name them."""
    body = re.search(rf"(?ims)^\.subckt\s+{pad}\s+[^\n]*\n(.*?)^\.ends", source)
    if not body:
        raise IscorrError(f"the working netlist has no subcircuit {pad}")
    found = {}
    for line in body[1].splitlines():
        words = line.split()
        kind = re.match(r"sg13g2_Clamp_([NP])", words[-1]) if words else None
        if kind:
            found.setdefault(kind[1], []).append(words[-2])
    if len(found.get("N", [])) != 1 or len(found.get("P", [])) != 1:
        raise IscorrError(f"{pad}: expected one N and one P output clamp, found {found}")
    return found["N"][0], found["P"][0]


def stage_name(pad):
    return f"{pad}_study_stage"


def output_stage(pad, source):
    """The output stage of the pad (N and P clamps and both diodes) as a subcircuit with ports
    iovss iovdd pad ngate pgate."""
    body = re.search(rf"(?ims)^\.subckt\s+{pad}\s+[^\n]*\n(.*?)^\.ends", source)
    if not body:
        raise IscorrError(f"the working netlist has no subcircuit {pad}")
    ngate, pgate = gate_nodes(pad, source)
    lines = []
    for line in body[1].splitlines():
        words = line.split()
        if not words or not netlist.OUTPUT_STAGE.match(words[-1]):
            continue
        nodes = ["ngate" if node == ngate else "pgate" if node == pgate else node for node in words[1:-1]]
        strange = [node for node in nodes if node not in ("iovss", "iovdd", "pad", "ngate", "pgate")]
        if strange:
            raise IscorrError(f"{pad}: the output-stage line {line.strip()} reaches the nets {', '.join(strange)}")
        lines.append(" ".join([words[0], *nodes, words[-1]]))
    return "\n".join([f".subckt {stage_name(pad)} iovss iovdd pad ngate pgate", *lines, f".ends {stage_name(pad)}"])


def session(script, pad, corner_name):
    """A session whose cache lies under build/study/runs/SCRIPT, apart from the product's, so that it can be run cold."""
    from iscorr.spice import Session

    folder = STUDY / "runs" / script / pad / corner_name
    return Session(folder, f"{pad} at {corner_name}: ", STUDY / "runs" / script), folder


def bench_for(script, pad, corner_name):
    corner = kit.corner(corner_name)
    name, ports = kit.built_pad(pad)
    cells = netlist.require(ROOT)
    spice, folder = session(script, name, corner_name)
    return testbench.Bench(spice, name, ports, corner, corner.header(), cells), folder


def fixture_voltage(bench, fixture):
    return 0.0 if fixture == "ground" else bench.corner.iovdd


def fixture_gates(bench, nodes, edge, fixture, step=GATE_STEP, stop=GATE_STOP):
    """Pad and gate waveforms of the whole pad after a c2p edge at t = 0 into the extraction's fixture; the stop
    time doubles until the pad has settled, as in the extraction."""
    vdd, v_fixture = bench.corner.vdd, fixture_voltage(bench, fixture)
    first, second = (0, vdd) if edge == "rising" else (vdd, 0)
    enable = "vc2p_en c2p_en 0 {vdd}" if "c2p_en" in bench.ports else ""
    names = [f"xpad.{node}" for node in nodes]
    for _ in range(testbench.VT_DOUBLINGS + 1):
        commands = [f"alter vfixture dc={v_fixture:.6g}", f"alter @vc2p[pulse] = [ {first:.6g} {second:.6g} 0 {testbench.EDGE:.6g} {testbench.EDGE:.6g} 1 2 ]",
                    f"tran {step:.4g} {stop:.4g} 0 {step:.4g}"]
        vectors = bench.run("study_vt_gates.sp", commands, ["time", "pad", *names], f"{edge} into {v_fixture:g} V with gates",
                            ports=" ".join(bench.ports), edge=f"{testbench.EDGE:.6g}", enable=enable, r_fixture=f"{bench.r_fixture:g}",
                            ngate=nodes[0], pgate=nodes[1])
        t, pad = vectors["time"], vectors["pad"]
        swing = abs(pad[-1] - pad[0])
        if swing > 0 and np.ptp(pad[t >= 0.75 * stop]) <= testbench.VT_SETTLED * swing:
            return {"t": t, "pad": pad, "ngate": vectors[names[0]], "pgate": vectors[names[1]]}
        stop *= 2
    raise IscorrError(f"{bench.what('study_vt_gates.sp', edge)}: the pad had not settled after {stop / 2:.3g} s")


def stage_sweep(bench, stage, ngate, pgate):
    """Pad voltage from 0 V to iovdd and the current into the pad, with the gates held."""
    iovdd = bench.corner.iovdd
    commands = [f"alter vngate dc={ngate:.6g}", f"alter vpgate dc={pgate:.6g}", f"dc vpad 0 {iovdd:.6g} {SWEEP_STEP:g}"]
    vectors = bench.run("study_stage_dc.sp", commands, ["v-sweep", "vpad#branch"], f"stage at gates {ngate:.4f} V and {pgate:.4f} V",
                        stage=stage, stage_name=stage_name(bench.pad))
    return vectors["v-sweep"], -vectors["vpad#branch"]


def fit_row(bench, stage, model, column, what, ngate, pgate):
    vcc = vcc_of(model, column)
    v, swept = stage_sweep(bench, stage, ngate, pgate)
    pullup, pulldown = table_of(model, "pullup", column), table_of(model, "pulldown", column)
    clamps = table_of(model, "gnd_clamp", column), table_of(model, "power_clamp", column)
    ku, kd, fitted = fit(v, swept, vcc, pullup, pulldown, *clamps)
    return {**what, "ngate": ngate, "pgate": pgate, "ku": ku, "kd": kd, "largest_a": float(np.max(np.abs(swept))),
            "worst": worst_miss(v, swept, fitted), "v": v.tolist(), "swept": swept.tolist(), "fitted": fitted.tolist()}


def fit_job(pad, corner_name):
    """One worker: the gates at mid-edge in the four fixtures and the fits at those gates, for one pad and corner."""
    started = time.time()
    bench, folder = bench_for("output_stage_fit", pad, corner_name)
    try:
        column = bench.corner.column
        model, path = model_of(bench.pad, column)
        source = Path(bench.netlist).read_text()
        nodes, stage = gate_nodes(bench.pad, source), output_stage(bench.pad, source)
        iovdd = bench.corner.iovdd
        result = {"pad": bench.pad, "corner": corner_name, "column": column, "ibis": str(path), "rows": []}

        # full drive, where the fit must give the tables back
        for state, (ngate, pgate) in (("driver low", (iovdd, iovdd)), ("driver high", (0.0, 0.0))):
            try:
                result["rows"].append(fit_row(bench, stage, model, column, {"edge": state, "fixture": "none"}, ngate, pgate))
            except IscorrError as error:
                result["rows"].append({"edge": state, "fixture": "none", "failed": str(error)})

        # gates at the pad's 50 % crossing
        for edge, fixture in FIXTURES:
            what = {"edge": edge, "fixture": fixture}
            try:
                wave = fixture_gates(bench, nodes, edge, fixture)
                at = crossing(wave["t"], wave["pad"])
                what["t50"] = at
                ngate, pgate = (float(np.interp(at, wave["t"], wave[gate])) for gate in ("ngate", "pgate"))
                result["rows"].append(fit_row(bench, stage, model, column, what, ngate, pgate))
            except IscorrError as error:
                result["rows"].append({**what, "failed": str(error)})
        result["seconds"] = time.time() - started
        return result
    finally:
        (folder / "ngspice.log").write_text(bench.session.log())


def revision():
    """The commit of the tree and the iscorr files changed since, since the check and the extraction move under
    these scripts."""
    import subprocess

    def git(*words):
        return subprocess.run(["git", "-C", str(ROOT), *words], capture_output=True, text=True).stdout.strip()

    changed = [line.split(None, 1)[1] for line in git("status", "--porcelain", "--untracked-files=no", "--", "iscorr", "decks").splitlines()]
    return git("rev-parse", "--short", "HEAD") + (f" with {', '.join(changed)} changed" if changed else "")


def guarded(function, *arguments):
    try:
        return function(*arguments)
    except IscorrError:
        raise
    except Exception as error:
        raise IscorrError(f"{type(error).__name__}: {error}") from error


def gather(function, arguments, jobs, failed=None):
    """Each job's result, or failed(job, reason) where it stopped; a worker that dies is run once more."""
    failed = failed or (lambda each, reason: {"job": [str(part) for part in each], "failed": reason})
    outcomes = cli.gather_jobs(guarded, [(function, *each) for each in arguments], jobs,
                               lambda function, *each: " at ".join(str(part) for part in each[:3]))
    return [failed(each, str(outcome)) if isinstance(outcome, Exception) else outcome for each, outcome in zip(arguments, outcomes)]


def report(results, write=print):
    write("Output stage held at the gate voltages of mid-edge, pad swept 0 V to iovdd, fitted as Ku pull-up + Kd pull-down + clamps")
    write("miss = fit minus sweep, in % of the largest swept current")
    for result in results:
        if "rows" not in result:
            write(f"\n{' at '.join(result['job'])}: failed: {result['failed']}")
            continue
        write(f"\n{result['pad']} at {result['corner']}, IBIS column {result['column']} of {result['ibis']}")
        write(f"  {'edge':12s} {'fixture':8s} {'t50 ns':>7s} {'N gate V':>9s} {'P gate V':>9s} {'Ku':>7s} {'Kd':>7s} "
              f"{'largest mA':>10s} {'miss %':>7s} {'miss mA':>8s} {'at V':>6s}")
        for row in result["rows"]:
            if "failed" in row:
                write(f"  {row['edge']:12s} {row['fixture']:8s} failed: {row['failed']}")
                continue
            t50 = f"{row['t50'] * 1e9:7.3f}" if "t50" in row else f"{'':7s}"
            worst = row["worst"]
            write(f"  {row['edge']:12s} {row['fixture']:8s} {t50} {row['ngate']:9.4f} {row['pgate']:9.4f} {row['ku']:7.4f} {row['kd']:7.4f} "
                  f"{row['largest_a'] * 1e3:10.3f} {worst['miss_pct']:7.2f} {worst['miss_a'] * 1e3:8.4f} {worst['v']:6.3f}")


def main(argv=None):
    options = argparse.ArgumentParser(description="DC fit of the output stage at the gate voltages of mid-edge")
    options.add_argument("--pad", action="append", choices=PADS)
    options.add_argument("--corner", action="append", choices=CORNERS)
    options.add_argument("-j", "--jobs", type=int, default=MOST_JOBS)
    options.add_argument("-o", "--output", default=str(STUDY / "output_stage_fit.json"))
    options = options.parse_args(argv)
    jobs = max(1, min(options.jobs, MOST_JOBS))
    started = time.time()
    arguments = [(pad, corner) for pad in options.pad or PADS for corner in options.corner or CORNERS]
    results = gather(fit_job, arguments, jobs)
    output = Path(options.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    tree = revision()
    output.write_text(json.dumps({"command": " ".join(sys.argv), "revision": tree, "seconds": time.time() - started, "results": results},
                                 indent=1) + "\n")
    report(results)
    print(f"\n{len(arguments)} pad and corner jobs on {jobs} workers in {time.time() - started:.0f} s at {tree}; raw numbers in {output}")
    return 1 if any("failed" in result for result in results) else 0


if __name__ == "__main__":
    sys.exit(main())
