import argparse
import contextlib
import dataclasses
import json
import math
import re
import subprocess
import sys
import time
import traceback
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import output_stage_fit as study  # noqa: E402
import rise_bias as bias  # noqa: E402
import termination_study as terminations  # noqa: E402

from iscorr import IscorrError, check, checkpoint, kit, netlist, pending, playback, testbench  # noqa: E402
from iscorr.spice import Session, SimulationError, stop_reason  # noqa: E402

SCRIPT = "miss_cause"
CASES = kit.ROOT / "tests" / "cases"
METRICS = ("rise", "fall")
WORKERS = 3
OUTPUT = study.STUDY / f"{SCRIPT}.json"
# The stage alone must give the pad's edge time within the convergence rule of the check's transistor reference,
# since the reference does not resolve a smaller difference.
VALIDATION_LIMIT = checkpoint.REFERENCE_TIMING * 100
# The output stage alone stops with 'Timestep too small' in quiet stretches far more often than the pad, at fast
# on load_47r_10p at every step from 3.72 ps down to 1.30 ps in steps of 0.9. Its runs may therefore nudge the step
# 15 times, where the check allows the pad 3.
STAGE_NUDGES = 15
CORNER_REASON = re.compile(r"^(rise|fall) error [-+]?\d+\.\d+ % on (\S+) ")


class CauseError(IscorrError):
    pass


@dataclasses.dataclass(frozen=True)
class MissPoint:
    pad: str
    corner: str
    network: str
    metric: str

    def __str__(self):
        return f"{self.pad}:{self.corner}:{self.network}:{self.metric}"

    @property
    def label(self):
        return f"{self.pad}/{self.corner}/{self.network}/{self.metric}"


def network_file(name, cases=CASES):
    """The network of that stem in the termination study or among the gate's networks."""
    found = [path for path in (cases / "terminations" / f"{name}.cir", cases / f"{name}.cir") if path.is_file()]
    if not found:
        raise CauseError(f"no network {name} in {cases / 'terminations'}/ or {cases}/")
    if len(found) > 1:
        raise CauseError(f"the network {name} stands both in {cases / 'terminations'}/ and in {cases}/")
    return found[0]


def parse_point(text, cases=CASES):
    parts = text.split(":")
    if len(parts) != 4 or not all(parts):
        raise CauseError(f"a point is PAD:CORNER:NETWORK:METRIC, got {text!r}")
    pad, corner, network, metric = parts
    if pad not in kit.BUILT:
        raise CauseError(f"{pad} is not a built pad; the built pads are {', '.join(kit.BUILT)}")
    kit.corner(corner)
    if metric not in METRICS:
        raise CauseError(f"the split is measured on the {' and '.join(METRICS)} times, not on {metric}")
    network_file(network, cases)
    return MissPoint(pad, corner, network, metric)


def pending_points(text, cases=CASES):
    """{point: (key, reason)} of the termination and corner rows; a corner row's point comes from its stated error."""
    found = {}
    for key, reason in pending.rows(text):
        study_row, corner_row = pending.STUDY_ROW.fullmatch(key), pending.CORNER_ROW.fullmatch(key)
        if study_row:
            point = parse_point(":".join(study_row.groups()), cases)
        elif corner_row:
            stated = CORNER_REASON.match(reason)
            if not stated:
                raise CauseError(f"the corner row {key} states no rise or fall error on a network")
            point = parse_point(":".join([*corner_row.groups(), stated[2], stated[1]]), cases)
        else:
            continue
        if point in found:
            raise CauseError(f"two rows of the pending list name the point {point}")
        found[point] = (key, reason)
    return found


def rewritten(reason, cause):
    """A row's reason with its stated error kept, its old cause replaced and any other remark kept after it."""
    pieces = reason.split("; ")
    kit.stated_error(pieces[0])
    if "; " in cause:
        raise CauseError(f"a cause must not hold '; ', since the row's pieces are split there: {cause}")
    return "; ".join([pieces[0], cause, *(piece for piece in pieces[1:] if not piece.startswith("cause"))])


def rewrite_pending(text, reasons):
    """The pending list with the reason of each row in reasons {key: reason} replaced, the key and its padding kept."""
    lines, done = [], set()
    for line in text.splitlines():
        match = re.match(r"^(\S+)(\s+)\S", line)
        if match and match[1] in reasons:
            line = f"{match[1]}{match[2]}{reasons[match[1]]}"
            done.add(match[1])
        lines.append(line)
    missing = sorted(set(reasons) - done)
    if missing:
        raise CauseError(f"the pending list has no row {', '.join(missing)}")
    return "\n".join(lines) + "\n"


def record(point):
    """The figures of one run_point that the split needs, as plain numbers."""
    return {"half": point.half, "step": point.step, "failure": point.failure, "errors": point.errors,
            "transistor": None if point.transistor is None else dataclasses.asdict(point.transistor),
            "ill_posed": {metric: reasons for metric, reasons in point.ill_posed.items() if reasons}}


def figure(record, what, *keys):
    """One number of a run_point record; a record without it is refused."""
    value = record
    try:
        for key in keys:
            value = value[key]
        return float(value)
    except (KeyError, TypeError, ValueError):
        raise CauseError(f"the record of {what} holds no {' '.join(keys)}") from None


def split(metric, row, stage, limit=VALIDATION_LIMIT):
    """The row's error, its two-table part and the rest, or the reason the split cannot be trusted."""
    key = checkpoint.ERROR_KEYS[metric]
    found = {"row": figure(row, "the pad", "errors", key)}
    if row.get("failure") or not math.isfinite(found["row"]):
        return found | {"reason": f"the model as written cannot be measured here ({row.get('failure') or 'no value'})"}
    if metric in row.get("ill_posed", {}):
        return found | {"reason": f"the pad's {metric} time is ill-posed here"}
    pad_time, stage_time = figure(row, "the pad", "transistor", metric), figure(stage, "the stage", "transistor", metric)
    if not pad_time > 0:
        raise CauseError(f"the pad's {metric} time is {pad_time:g} s")
    found["stage"] = (stage_time - pad_time) / pad_time * 100
    if not abs(found["stage"]) <= limit:
        return found | {"reason": f"the output stage alone, driven by the pad's recorded gates, gives the pad's {metric} time "
                                  f"{found['stage']:+.2f} % off, beyond the {limit:g} % limit"}
    if metric in stage.get("ill_posed", {}):
        return found | {"reason": f"the {metric} time of the stage driven by the recorded gates is ill-posed"}
    found["two_table"] = figure(stage, "the stage", "errors", key)
    if stage.get("failure") or not math.isfinite(found["two_table"]):
        return found | {"reason": f"the model of the stage cannot be measured here ({stage.get('failure') or 'no value'})"}
    found["gates"] = found["row"] - found["two_table"]
    found["dominant"] = "two_table" if abs(found["two_table"]) >= abs(found["gates"]) else "gates"
    return found


def parts_text(found):
    two_table = f"{found['two_table']:+.1f} % with the gates as this load drives them"
    gates = f"{found['gates']:+.1f} points"
    if found["dominant"] == "two_table":
        return f"mostly the two-table form, which gives {two_table}, while the gate timing that the load imposes gives {gates}"
    return f"mostly the gate timing that the load imposes, which gives {gates}, while the two-table form gives {two_table}"


def resembling(point, splits):
    """The measured point of the same load and edge, the same pad first and then the nearest row error, or None."""
    candidates = [(other, found) for other, found in splits.items()
                  if other != point and "gates" in found and (other.network, other.metric) == (point.network, point.metric)]
    if not candidates:
        return None
    row = splits[point]["row"]
    distance = (lambda found: abs(found["row"] - row)) if math.isfinite(row) else (lambda found: 0.0)
    return min(candidates, key=lambda each: (each[0].pad != point.pad, distance(each[1])))[0]


def cause_text(point, splits, commit):
    found, run = splits[point], f"(python3 bench/{SCRIPT}.py at commit {commit})"
    if "gates" in found:
        return f"cause measured at this point {run}: {parts_text(found)}"
    # a row's pieces are split at '; ', which a failure message may hold
    reason = found["reason"].replace("; ", ", ")
    other = resembling(point, splits)
    if other is None:
        return f"cause not studied at this point {run}, since {reason}, and no studied point of the same load and edge resembles it"
    return f"cause not studied at this point {run}, since {reason}, and it resembles the studied point {other.label}, where it is " \
           f"{parts_text(splits[other])}"


def nudged(work, step, count=None):
    """(work(step), step) at the step, or at a step nudged down where the run stops or is halted, as the check does,
    at most count times."""
    count = checkpoint.NUDGES if count is None else count
    for nudge in range(count + 1):
        try:
            return work(step), step
        except SimulationError as error:
            if stop_reason(error) is None or nudge == count:
                raise
            step *= checkpoint.NUDGE


@contextlib.contextmanager
def stage_nudges(count=STAGE_NUDGES):
    """run_point inside may nudge its step count times."""
    saved = checkpoint.NUDGES
    checkpoint.NUDGES = count
    try:
        yield
    finally:
        checkpoint.NUDGES = saved


def cause_job(pad, corner_name, network, ibis_folder, output):
    """One worker: every run of one pad, corner and network, shared by the metrics of its points."""
    started = time.time()
    corner = kit.corner(corner_name)
    _, ports = kit.built_pad(pad)
    folder = Path(output) / "runs" / SCRIPT / pad / corner_name / network
    # The cache lies under the script's folder, so that removing build/study/runs/miss_cause makes a run cold.
    session = Session(folder, f"{pad} at {corner_name} on {network}: ", Path(output) / "runs" / SCRIPT)
    result = {"pad": pad, "corner": corner_name, "network": network}
    part = "the set-up"
    try:
        path = network_file(network)
        bench = testbench.Bench(session, pad, ports, corner, corner.header(), netlist.require(kit.ROOT))
        ibis, model = terminations.model_file(Path(ibis_folder), pad, corner.column)

        def measure_all():
            return {other.column: testbench.Bench(session, pad, ports, other, other.header(), bench.netlist).ccomp_ramp()
                    for other in kit.corners().values()}

        col, solved, heading = check.corner_model(bench, model, measure_all)
        result |= {"ibis": str(ibis), "network_file": str(path), "c_comp": col.c_comp, "pairing": heading["pairing"]}

        # the row's error
        part = "the pad on this network"
        row = checkpoint.run_point(bench, col, solved, path, checkpoint.events_for, testbench.EDGE)
        result["row"] = record(row)

        # gates on this network
        part = "the pad's gates on this network"
        source = Path(bench.netlist).read_text()
        nodes, stage = study.gate_nodes(pad, source), study.output_stage(pad, source)
        (wave, events, _), gate_step = nudged(lambda step: bias.network_gates(bench, nodes, network, row.half, step, path),
                                              min(row.step, study.GATE_STEP))
        segments, pwl_errors = bias.segments_of(wave, events, row.half)
        result["gates"] = {"step": gate_step, "pwl_error": pwl_errors}

        # the stage's own fixtures and its model
        part = "the output stage in its fixtures"
        fixtures, fixture_steps = {}, {}
        for key in bias.FIXTURES:
            fixtures[key], fixture_steps[" ".join(key)] = nudged(
                lambda step: bias.stage_fixture(bench, stage, segments, *key, step=step), gate_step, STAGE_NUDGES)
        result["fixture_steps"] = fixture_steps
        tables = {"pulldown": col.pulldown, "pullup": col.pullup, "gnd_clamp": col.gnd_clamp, "power_clamp": col.power_clamp}
        stage_column = bias.column_of(tables, fixtures, col.c_comp, corner.iovdd, bench.r_fixture)
        try:
            stage_solved, _ = playback.switching(stage_column)
        except IscorrError as error:
            stage_solved = f"the switching coefficients of the stage's fixtures cannot be solved: {error}"

        # the stage on this network, and the model of it
        part = "the output stage on this network"
        stage_bench = bias.StageBench(bench, stage, segments)
        try:
            with stage_nudges():
                staged = checkpoint.run_point(stage_bench, stage_column, stage_solved, path, stage_bench.events_for, testbench.EDGE)
        except checkpoint.TransistorFailure as error:
            # run_point names the stage's waveform after the transistor pad that it stands in for
            raise CauseError(f"the output stage alone, driven by the recorded gates, {str(error).split('the transistor waveform ', 1)[-1]}") from None
        result["stage"] = record(staged)
    except CauseError as error:
        result["failed"] = str(error)
    except IscorrError as error:
        result["failed"] = f"the run of {part} failed ({error})"
    except Exception:
        result["failed"] = f"the run of {part} failed ({traceback.format_exc().strip().splitlines()[-1]})"
        result["traceback"] = traceback.format_exc()
    finally:
        (folder / "ngspice.log").write_text(session.log())
    result["seconds"] = time.time() - started
    result["simulations"] = session.runs
    return result


def run_jobs(arguments, workers):
    return study.gather(cause_job, arguments, workers,
                        lambda each, reason: {"pad": each[0], "corner": each[1], "network": each[2], "failed": f"the worker stopped ({reason})"})


def splits_of(points, results):
    by_job = {(result["pad"], result["corner"], result["network"]): result for result in results}
    found = {}
    for point in points:
        result = by_job[(point.pad, point.corner, point.network)]
        if "stage" in result:
            found[point] = split(point.metric, result["row"], result["stage"])
        else:
            row = result.get("row")
            found[point] = {"row": row["errors"][checkpoint.ERROR_KEYS[point.metric]] if row else math.nan, "reason": result["failed"]}
    return found


def revision():
    """The short commit of the tree, with the files changed since under bench, iscorr and decks."""
    def git(*words):
        return subprocess.run(["git", "-C", str(kit.ROOT), *words], capture_output=True, text=True).stdout.strip()

    changed = [line.split(None, 1)[1] for line in
               git("status", "--porcelain", "--untracked-files=no", "--", "bench", "iscorr", "decks").splitlines()]
    return git("rev-parse", "--short", "HEAD") + (f" with {', '.join(changed)} changed" if changed else "")


def number(value, width, decimals=2, sign="+"):
    return f"{value:{sign}{width}.{decimals}f}" if value is not None and math.isfinite(value) else f"{'-':>{width}s}"


def report(points, results, splits, causes, rows, write=print):
    by_job = {(result["pad"], result["corner"], result["network"]): result for result in results}
    write(f"{'pad':20s} {'corner':6s} {'network':18s} {'metric':6s} {'row %':>7s} {'stage %':>8s} {'two-table %':>11s} "
          f"{'gates pt':>8s} {'half ns':>7s} {'step ps':>8s} {'stage ps':>8s} {'gates ps':>8s}")
    for point in points:
        found, result = splits[point], by_job[(point.pad, point.corner, point.network)]
        row, stage, gates = result.get("row") or {}, result.get("stage") or {}, result.get("gates") or {}
        write(f"{point.pad:20s} {point.corner:6s} {point.network:18s} {point.metric:6s} {number(found['row'], 7)} "
              f"{number(found.get('stage'), 8)} {number(found.get('two_table'), 11)} {number(found.get('gates'), 8)} "
              f"{number((row.get('half') or math.nan) * 1e9, 7, 0, '')} {number((row.get('step') or math.nan) * 1e12, 8, 3, '')} "
              f"{number((stage.get('step') or math.nan) * 1e12, 8, 3, '')} {number((gates.get('step') or math.nan) * 1e12, 8, 3, '')}")
    write(f"\nstage % is the stage alone against the pad, within {VALIDATION_LIMIT:g} % for a split; gates pt is the row's error "
          f"less the two-table part")
    for result in results:
        halves = [(result.get(part) or {}).get("half") for part in ("row", "stage")]
        if None not in halves and halves[0] != halves[1]:
            write(f"note: {result['pad']} at {result['corner']} on {result['network']}: the stage ran at a half period of "
                  f"{halves[1] * 1e9:g} ns, the pad at {halves[0] * 1e9:g} ns")
        if "failed" in result:
            write(f"failed: {result['pad']} at {result['corner']} on {result['network']}: {result['failed']}")
    for point in points:
        if point in rows:
            key, reason = rows[point]
            stated, _ = kit.stated_error(reason)
            if math.isfinite(splits[point]["row"]) and abs(stated - splits[point]["row"]) > pending.STALE:
                write(f"note: {key} states {stated:+.2f} %, this run measures {splits[point]['row']:+.2f} %")
    write("\nRows")
    for point in points:
        if point in rows:
            key, reason = rows[point]
            write(f"{key}   {rewritten(reason, causes[point])}")
        else:
            write(f"{point}   {causes[point]}")


def main(argv=None):
    arguments = argparse.ArgumentParser(description="cause of each miss on the pending list, split into the two-table form "
                                                    "and the gate timing at the point itself")
    arguments.add_argument("points", nargs="*", metavar="PAD:CORNER:NETWORK:METRIC",
                           help="points to measure; by default every termination and corner row of the pending list")
    arguments.add_argument("--ibis", default=str(kit.ROOT / "build" / "ibis"), help="folder of the IBIS files, read only")
    arguments.add_argument("--pending", default=str(kit.PENDING), help="the pending list whose rows give the points")
    arguments.add_argument("--rewrite", action="store_true", help="write the measured causes into the rows of the pending list")
    arguments.add_argument("-o", "--output", default=str(OUTPUT))
    arguments.add_argument("-j", "--jobs", type=int, default=WORKERS, help=f"worker processes, {WORKERS} unless given")
    options = arguments.parse_args(argv)
    try:
        if options.jobs < 1:
            raise CauseError(f"at least one worker is needed, got {options.jobs}")
        text = Path(options.pending).read_text()
        rows = pending_points(text)
        points = [parse_point(each) for each in options.points] if options.points else list(rows)
        if not points:
            raise CauseError(f"no point given and no termination or corner row in {options.pending}")
        netlist.ensure(kit.ROOT)
    except (OSError, IscorrError) as error:
        print(f"{SCRIPT}: {error}", file=sys.stderr)
        return 2
    commit = revision()
    output = Path(options.output).resolve()
    output.parent.mkdir(parents=True, exist_ok=True)
    jobs = list(dict.fromkeys((point.pad, point.corner, point.network) for point in points))
    started = time.time()
    results = run_jobs([(*job, options.ibis, str(study.STUDY)) for job in jobs], options.jobs)
    seconds = time.time() - started
    splits = splits_of(points, results)
    causes = {point: cause_text(point, splits, commit) for point in points}
    command = " ".join([f"python3 bench/{SCRIPT}.py", *(sys.argv[1:] if argv is None else argv)])
    output.write_text(json.dumps({"command": command, "revision": commit, "seconds": seconds, "workers": options.jobs,
                                  "limit_pct": VALIDATION_LIMIT, "results": results,
                                  "points": [{"point": str(point), **splits[point], "cause": causes[point]} for point in points]},
                                 indent=1, default=float) + "\n")
    report(points, results, splits, causes, rows)
    print(f"\n{len(points)} points in {len(jobs)} jobs on {options.jobs} workers in {seconds:.0f} s at {commit}; raw numbers in {output}")
    if options.rewrite:
        reasons = {rows[point][0]: rewritten(rows[point][1], causes[point]) for point in points if point in rows}
        Path(options.pending).write_text(rewrite_pending(Path(options.pending).read_text(), reasons))
        print(f"rewrote {len(reasons)} rows of {options.pending}")
    return 1 if any("failed" in result for result in results) else 0


if __name__ == "__main__":
    sys.exit(main())
