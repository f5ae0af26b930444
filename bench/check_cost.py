import argparse
import json
import math
import os
import re
import subprocess
import sys
import tempfile
import time
from pathlib import Path

# the project root, because an editable install may point at another checkout
ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from iscorr import IscorrError, check, kit, netlist, networks  # noqa: E402

PARTS = ("playback", "study")
KINDS = ("search", "first run", "doubling", "edge points", "spans widened", "partner", "convergence", "nudge", "model")

# The search's longer half periods run at the coarse search step, so they count with the search and not with the
# doublings at the fine step.
TRANSISTOR_KINDS = {
    "settling search": "search",
    "settling search, half period quadrupled": "search",
    "first step": "first run",
    "first fine step": "first run",
    "half period doubled": "doubling",
    "edge points": "edge points",
    "spans widened": "spans widened",
    "convergence partner": "partner",
    "convergence": "convergence",
}
NUDGE = re.compile(r"nudge \d+ after the (transistor|model) deck")
MODEL = re.compile(r"converged step|nudge \d+ after the model deck")


class CostError(IscorrError):
    pass


def kind(entry):
    deck, why = entry.get("deck"), entry.get("why")
    if not isinstance(why, str):
        raise CostError(f"a try has no reason 'why': {entry}")
    if deck == "model":
        if not MODEL.fullmatch(why):
            raise CostError(f"a model run has the unknown reason '{why}'")
        return "model"
    if deck != "transistor":
        raise CostError(f"a try names the unknown deck {deck!r}")
    if why in TRANSISTOR_KINDS:
        return TRANSISTOR_KINDS[why]
    if NUDGE.fullmatch(why):
        return "nudge"
    raise CostError(f"a transistor run has the unknown reason '{why}'")


def count(value, what):
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise CostError(f"{what} is {value!r}, not a count")
    return value


def seconds(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
        raise CostError(f"{what} is {value!r}, not a time in seconds")
    return float(value)


def run_cost(entry, where):
    """(kind, points, seconds, settled points or None) of one try; a try without ngspice's own seconds fails."""
    if not isinstance(entry, dict):
        raise CostError(f"{where}: a try is {entry!r}, not a record")
    found = kind(entry)
    where = f"{where}, {entry['why']}"
    if entry.get("cached"):
        raise CostError(f"{where}: the run came from the cache, so ngspice's seconds of it are unknown")
    for key in ("points", "seconds", "outcome"):
        if key not in entry:
            raise CostError(f"{where}: the try has no '{key}'")
    points = count(entry["points"], f"{where}: points")
    spent = seconds(entry["seconds"], f"{where}: seconds")
    settled = entry.get("settled_points")
    if settled is not None:
        if found == "model":
            raise CostError(f"{where}: a model run carries settled points")
        settled = count(settled, f"{where}: settled points")
        if settled > points:
            raise CostError(f"{where}: {settled} settled points of {points}")
    return found, points, spent, settled


class Tally:
    def __init__(self):
        self.runs = self.stopped = self.points = self.counted = self.settled = 0
        self.seconds = 0.0
        self.transistor = False
        self.uncounted = []

    def add(self, entry, found, points, spent, settled, where):
        self.runs += 1
        self.points += points
        self.seconds += spent
        ran = entry["outcome"] == "ran"
        self.stopped += not ran
        if found == "model":
            return
        self.transistor = True
        if ran and settled is None:
            self.uncounted.append(f"{where}, {entry['why']}")
        elif ran:
            self.counted += points
            self.settled += settled

    def merge(self, other):
        for name in ("runs", "stopped", "points", "counted", "settled", "seconds"):
            setattr(self, name, getattr(self, name) + getattr(other, name))
        self.transistor |= other.transistor
        self.uncounted += other.uncounted

    def share(self):
        """Settled points per point of the transistor runs that ran and carry a count, or None."""
        return self.settled / self.counted if self.counted else None


def read_part(folder, part):
    path = Path(folder) / f"{part}.json"
    if not path.is_file():
        raise CostError(f"no {part} results {path}")
    try:
        data = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise CostError(f"{path} cannot be read: {error}") from None
    key = "points" if part == "playback" else "study"
    if not isinstance(data, dict) or not isinstance(data.get(key), list):
        raise CostError(f"{path} holds no list '{key}' of check points")
    return path, data


def tally_results(folder, pad, corner, parts=PARTS):
    """[(part, network, {kind: Tally})] in the order of the stored points."""
    folder = Path(folder) / pad / corner
    found = []
    for part in parts:
        path, data = read_part(folder, part)
        if data.get("pad") != pad or data.get("corner") != corner:
            raise CostError(f"{path} holds {data.get('pad')} at {data.get('corner')}, not {pad} at {corner}")
        points = data["points" if part == "playback" else "study"]
        if not points:
            raise CostError(f"{path} holds no check point")
        for point in points:
            if not isinstance(point, dict) or not isinstance(point.get("network"), str) or not isinstance(point.get("tries"), list):
                raise CostError(f"{path}: a check point without a network name and a list of tries")
            where = f"{path}: {point['network']}"
            if not point["tries"]:
                raise CostError(f"{where}: the point records no run")
            kinds = {}
            for entry in point["tries"]:
                cost = run_cost(entry, where)
                kinds.setdefault(cost[0], Tally()).add(entry, *cost, where)
            found.append((part, point["network"], kinds))
    return found


def totals(rows):
    summed = {name: Tally() for name in KINDS}
    for _, _, kinds in rows:
        for name, tally in kinds.items():
            summed[name].merge(tally)
    return summed


def cells(tally):
    share = tally.share()
    shown = f"{share * 100:.1f}" if share is not None else ("" if not tally.transistor else "none counted")
    return [str(tally.runs), str(tally.stopped), str(tally.points), f"{tally.seconds:.1f}", shown]


HEADINGS = ("runs", "stopped", "time points", "ngspice s", "settled %")


def network_table(rows):
    body = []
    for part, network, kinds in rows:
        for name in KINDS:
            if name in kinds:
                body.append([part, network, name, *cells(kinds[name])])
    return ["part", "network", "kind", *HEADINGS], body


def kind_table(rows):
    summed = totals(rows)
    overall = Tally()
    for tally in summed.values():
        overall.merge(tally)
    body = [[name, *cells(summed[name])] for name in KINDS]
    body.append(["all", *cells(overall)])
    return ["kind", *HEADINGS], body


def render(headings, body, style):
    numeric = [all(re.fullmatch(r"[\d.]*", row[index]) for row in body) for index in range(len(headings))]
    widths = [max(len(str(text)) for text in [headings[index], *(row[index] for row in body)]) for index in range(len(headings))]

    def line(values):
        texts = [value.rjust(width) if right and style != "rst" else value.ljust(width)
                 for value, width, right in zip(values, widths, numeric)]
        if style == "markdown":
            return "| " + " | ".join(texts) + " |"
        return "  ".join(texts).rstrip()

    if style == "markdown":
        rule = "|" + "|".join("-" * (width + 1) + (":" if right else "-") for width, right in zip(widths, numeric)) + "|"
        return "\n".join([line(headings), rule, *(line(row) for row in body)])
    if style == "rst":
        rule = "  ".join("=" * width for width in widths)
        return "\n".join([rule, line(headings), rule, *(line(row) for row in body), rule])
    return "\n".join([line(headings), *(line(row) for row in body)])


def command_table(options):
    parts = split_parts(options.part)
    rows = tally_results(options.results, options.pad, options.corner, parts)
    style = "markdown" if options.markdown else "rst" if options.rst else "text"
    print(f"Runs of the check of {options.pad} at {options.corner}, parts {', '.join(parts)}, from {options.results}")
    print()
    print(render(*network_table(rows), style))
    print()
    print(f"Totals over {len(rows)} networks")
    print()
    print(render(*kind_table(rows), style))
    uncounted = [where for _, _, kinds in rows for tally in kinds.values() for where in tally.uncounted]
    if uncounted:
        print()
        print("These transistor runs ran, but their delay was not measured, so they carry no settled count and the settled "
              "share leaves them out.")
        for where in uncounted:
            print(f"  {where}")
    return 0


def split_parts(text, known=PARTS):
    parts = [part.strip() for part in text.split(",") if part.strip()]
    if not parts or any(part not in known for part in parts):
        raise CostError(f"--part takes {', '.join(known)}, with commas between them; got '{text}'")
    return [part for part in known if part in parts]


def default_ibis(build, pad):
    name = kit.file_name(pad)
    for path in (Path(build) / "ibis" / name, Path(build) / "ibis" / "full" / name):
        if path.is_file():
            return path
    raise CostError(f"no IBIS file {name} in {Path(build) / 'ibis'}/ or its full/ folder")


def prepare(folder, build, ibis):
    """The fresh working folder with links to the working netlist, its stamp and the IBIS file, and no cache."""
    folder = Path(folder)
    if folder.exists() and (not folder.is_dir() or any(folder.iterdir())):
        raise CostError(f"the working folder {folder} is not empty, so its analyses would not be those of one cold check")
    source = Path(build) / "netlist"
    target = folder / "build" / "netlist"
    target.mkdir(parents=True)
    for name in (netlist.NAME, netlist.STAMP):
        if not (source / name).is_file():
            raise CostError(f"no {source / name}; run iscorr extract first or give --build")
        (target / name).symlink_to((source / name).resolve())
    ibis = Path(ibis)
    if not ibis.is_file():
        raise CostError(f"no IBIS file {ibis}")
    linked = folder / "build" / "ibis" / ibis.name
    linked.parent.mkdir(parents=True)
    linked.symlink_to(ibis.resolve())
    return linked.relative_to(folder)


def run_check(folder, command):
    """Wall seconds of the check; exit 0 and 1 are verdicts, any other exit fails."""
    environment = dict(os.environ)
    environment["PYTHONPATH"] = os.pathsep.join(filter(None, [str(ROOT), environment.get("PYTHONPATH")]))
    folder = Path(folder)
    started = time.perf_counter()
    with open(folder / "check.out", "w") as output, open(folder / "check.err", "w") as errors:
        code = subprocess.run(command, cwd=folder, env=environment, stdout=output, stderr=errors).returncode
    wall = time.perf_counter() - started
    if code not in (0, 1):
        said = (folder / "check.err").read_text().strip().splitlines()[-5:]
        raise CostError(f"the check exited with {code}, so it has no cost to give" + "".join(f"\n  {line}" for line in said))
    return wall, code


def read_analyses(path):
    """ngspice's own seconds of each analysis of one job; a cached record or one without seconds fails."""
    path = Path(path)
    if not path.is_file():
        raise CostError(f"no analyses file {path}")
    try:
        records = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise CostError(f"{path} cannot be read: {error}") from None
    if not isinstance(records, list) or not records:
        raise CostError(f"{path} holds no list of analyses")
    found = []
    for number, record in enumerate(records, 1):
        where = f"{path}, analysis {number}"
        if not isinstance(record, dict):
            raise CostError(f"{where} is {record!r}, not a record")
        where += f" ({record.get('what', '')}: {record.get('line', '')})"
        if record.get("cached"):
            raise CostError(f"{where} came from the cache, so the check did not run cold")
        if "seconds" not in record:
            raise CostError(f"{where} has no ngspice seconds")
        found.append(seconds(record["seconds"], where))
    return found


def job_names(parts, gate=None, study=None):
    names = []
    if "tables" in parts:
        names.append("tables")
    if "playback" in parts:
        names += [f"playback-{path.stem}" for path in networks.networks(folder=gate)]
    if "study" in parts:
        names += [f"study-{path.stem}" for path in networks.study_networks(study)]
    return names


def floor(runs, names):
    """(ngspice seconds, analyses) summed over the analyses files of the named jobs in one run folder."""
    runs = Path(runs)
    present = sorted(path.name for path in runs.iterdir() if path.is_dir()) if runs.is_dir() else []
    extra = sorted(set(present) - set(names))
    if extra:
        raise CostError(f"{runs} holds jobs that the check does not run: {', '.join(extra)}")
    total, analyses = 0.0, 0
    for name in names:
        found = read_analyses(runs / name / "analyses.json")
        total += sum(found)
        analyses += len(found)
    if total <= 0:
        raise CostError(f"the analyses of {runs} add up to no ngspice time")
    return total, analyses


def command_run(options):
    pad, _ = kit.built_pad(options.pad)
    kit.corner(options.corner)
    if options.jobs < 1:
        raise CostError(f"-j takes a count of one or more workers, got {options.jobs}")
    parts = split_parts(options.part, check.PARTS) if options.part else list(check.PARTS)
    ibis = Path(options.ibis) if options.ibis else default_ibis(options.build, pad)
    names = job_names(parts)
    cores = sorted(os.sched_getaffinity(0))

    if options.keep:
        folder = Path(options.keep)
        return measure(folder, options, pad, parts, ibis, names, cores)
    with tempfile.TemporaryDirectory(prefix="check_cost_") as folder:
        return measure(Path(folder), options, pad, parts, ibis, names, cores)


def measure(folder, options, pad, parts, ibis, names, cores):
    linked = prepare(folder, options.build, ibis)
    command = [sys.executable, "-m", "iscorr", "check", str(linked), "--corner", options.corner, "-j", str(options.jobs)]
    if options.part:
        command += ["--part", ",".join(parts)]
    wall, code = run_check(folder, command)
    total, analyses = floor(folder / "build" / "runs" / pad / options.corner, names)
    workers = min(options.jobs, len(cores), len(names))
    ratio, per_worker = ratios(wall, total, workers)
    print(f"check of {ibis} at {options.corner}, parts {', '.join(parts)}, exit {code}")
    print(f"  command        {' '.join(command[1:])}")
    print(f"  cores          {len(cores)} (affinity {','.join(str(core) for core in cores)}), -j {options.jobs}")
    print(f"  wall           {wall:.1f} s")
    print(f"  ngspice floor  {total:.1f} s over {analyses} analyses in {len(names)} jobs")
    print(f"  wall / floor   {ratio:.3f}")
    print(f"  wall / (floor / {workers} workers)  {per_worker:.3f}")
    return 0


def ratios(wall, total, workers):
    """Wall time per second of the floor, and the same with the floor shared by the workers that ran at once."""
    if not (wall > 0 and total > 0 and workers >= 1):
        raise CostError(f"no ratio of a wall time of {wall:g} s to a floor of {total:g} s on {workers} workers")
    return wall / total, wall * workers / total


TIMING = ("rise", "fall", "duty")
LEVELS = ("high", "low")
ERRORS = {"rise": "rise_pct", "fall": "fall_pct", "duty": "duty_pct", "high": "high_mv", "low": "low_mv"}


def stored_points(results, pad, corner, part):
    path = Path(results) / pad / corner / f"{part}.json"
    if not path.is_file():
        raise CostError(f"no stored part {path}")
    try:
        data = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise CostError(f"{path} cannot be read: {error}") from None
    points = data.get("points" if part == "playback" else "study") if isinstance(data, dict) else None
    if not isinstance(points, list) or not points:
        raise CostError(f"{path} holds no points")
    found = {}
    for point in points:
        if not isinstance(point, dict) or not isinstance(point.get("network"), str):
            raise CostError(f"{path} holds a point without a network")
        found[point["network"]] = point
    return found


def figure(point, side, metric, where):
    values = point.get(side)
    value = values.get(metric) if isinstance(values, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CostError(f"{where}: the {side} {metric} is {value!r}")
    return float(value)


def point_change(before, after, where):
    """{(side, metric): change} with edges and duty in percent of the earlier figure and levels in mV, and the change
    of each error figure in its own unit."""
    changes = {}
    for side in ("transistor", "model"):
        if before.get(side) is None and after.get(side) is None:
            continue
        for metric in TIMING:
            old, new = figure(before, side, metric, where), figure(after, side, metric, where)
            changes[(side, metric)] = (new - old) / old * 100
        for metric in LEVELS:
            changes[(side, metric)] = (figure(after, side, metric, where) - figure(before, side, metric, where)) * 1e3
    for metric, key in ERRORS.items():
        old, new = before.get("errors", {}).get(key), after.get("errors", {}).get(key)
        if isinstance(old, (int, float)) and isinstance(new, (int, float)) and math.isfinite(old) and math.isfinite(new):
            changes[("error", metric)] = new - old
    return changes


def beyond(changes, timing, level, ill_posed=()):
    """The transistor and model figures of well-posed metrics that moved by the tolerance or more."""
    return [f"{side} {metric}" for (side, metric), value in changes.items() if side != "error" and metric not in ill_posed
            and abs(value) >= (timing if metric in TIMING else level)]


def ill_posed_metrics(*points):
    """The metrics that either check found ill-posed on the point."""
    return {metric for point in points for metric, reasons in (point.get("ill_posed") or {}).items() if reasons}


def compare(before_results, after_results, pad, corner, parts=PARTS, timing=0.5, level=1.0):
    """[(part, network, half before, half after, step before, step after, changes, ill-posed metrics)] of every
    stored point."""
    rows = []
    for part in parts:
        old = stored_points(before_results, pad, corner, part)
        new = stored_points(after_results, pad, corner, part)
        if sorted(old) != sorted(new):
            raise CostError(f"{pad} at {corner}, {part}: the two checks hold different networks: "
                            f"{', '.join(sorted(set(old) ^ set(new)))}")
        for network in old:
            where = f"{pad} at {corner}, {part}, {network}"
            rows.append((part, network, old[network].get("half"), new[network].get("half"), old[network].get("step"),
                         new[network].get("step"), point_change(old[network], new[network], where),
                         ill_posed_metrics(old[network], new[network])))
    return rows


def command_compare(options):
    parts = split_parts(options.part)
    style = "markdown" if options.markdown else "rst" if options.rst else "text"
    headings = ["part", "network", "half ns", "step ps", "rise %", "fall %", "duty %", "high mV", "low mV", "errors moved"]
    body, largest, outside, unjudged = [], {}, [], []
    for corner in options.corner.split(","):
        for part, network, old_half, new_half, old_step, new_step, changes, ill in compare(
                options.before, options.after, options.pad, corner, parts):
            for key, value in changes.items():
                if key[1] not in ill:
                    largest[key] = max(largest.get(key, 0.0), abs(value))
            moved = beyond(changes, options.timing, options.level, ill)
            outside += [f"{corner} {part} {network}: {name}" for name in moved]
            unjudged += [f"{corner} {part} {network}: {name}" for name in beyond(changes, options.timing, options.level)
                         if name not in moved]
            half = f"{old_half * 1e9:g}" if old_half == new_half else f"{old_half * 1e9:g} to {new_half * 1e9:g}"
            cells = [f"{max(abs(changes.get((side, metric), 0.0)) for side in ('transistor', 'model')):.3f}"
                     for metric in (*TIMING, *LEVELS)]
            errors = max((abs(value) for (side, _), value in changes.items() if side == "error"), default=0.0)
            body.append([part if len(options.corner.split(",")) == 1 else f"{corner} {part}", network, half,
                         f"{old_step * 1e12:.1f} to {new_step * 1e12:.1f}", *cells, f"{errors:.3f}"])
    print(f"Figures of {options.pad} at {options.corner} from {options.after} against {options.before}: the larger change of "
          f"the transistor and model figure, edges and duty in percent and levels in mV, and the largest change of an error figure")
    print()
    print(render(headings, body, style))
    print()
    for side in ("transistor", "model", "error"):
        print(f"largest {side} change of a well-posed metric: "
              + ", ".join(f"{metric} {largest.get((side, metric), 0.0):.3f}" for metric in (*TIMING, *LEVELS)))
    if unjudged:
        print("moved by the tolerance or more on ill-posed metrics, which are not judged: " + "; ".join(unjudged))
    if outside:
        print(f"moved by the tolerance ({options.timing:g} % on edges and duty, {options.level:g} mV on levels) or more: "
              + "; ".join(outside))
        return 1
    print(f"every transistor and model figure of a well-posed metric is within {options.timing:g} % on edges and duty and "
          f"{options.level:g} mV on levels")
    return 0


def main(argv=None):
    arguments = argparse.ArgumentParser(description="wall time of a cold check against ngspice's own analysis time, "
                                                    "and the runs of a stored check by kind")
    commands = arguments.add_subparsers(dest="command", required=True)
    run = commands.add_parser("run", help="time one cold check of one pad at one corner")
    run.add_argument("--pad", required=True)
    run.add_argument("--corner", required=True)
    run.add_argument("--ibis", help="the IBIS file; by default the pad's file under the build folder's ibis/ or ibis/full/")
    run.add_argument("--part", help="tables, playback or study, with commas between them (default: all three)")
    run.add_argument("-j", "--jobs", type=int, default=2)
    run.add_argument("--keep", help="an empty or new folder to work in and keep, in place of a temporary one")
    run.add_argument("--build", default=str(ROOT / "build"), help="the build folder that holds netlist/ and ibis/, read only")
    table = commands.add_parser("table", help="the runs of a stored check by network and kind")
    table.add_argument("results", help="a results folder such as build/results")
    table.add_argument("--pad", required=True)
    table.add_argument("--corner", required=True)
    table.add_argument("--part", default=",".join(PARTS))
    style = table.add_mutually_exclusive_group()
    style.add_argument("--markdown", action="store_true")
    style.add_argument("--rst", action="store_true")
    against = commands.add_parser("compare", help="the figures of two stored checks of the same file, point by point")
    against.add_argument("before", help="the results folder of the earlier check")
    against.add_argument("after", help="the results folder of the later check")
    against.add_argument("--pad", required=True)
    against.add_argument("--corner", required=True, help="one corner, or several with commas between them")
    against.add_argument("--part", default=",".join(PARTS))
    against.add_argument("--timing", type=float, default=0.5, help="tolerance on edges and duty in percent")
    against.add_argument("--level", type=float, default=1.0, help="tolerance on levels in mV")
    style = against.add_mutually_exclusive_group()
    style.add_argument("--markdown", action="store_true")
    style.add_argument("--rst", action="store_true")
    options = arguments.parse_args(argv)
    try:
        commands = {"run": command_run, "table": command_table, "compare": command_compare}
        return commands[options.command](options)
    except IscorrError as error:
        print(f"check_cost: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
