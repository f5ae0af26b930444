import json
import math
from concurrent.futures import ThreadPoolExecutor
import os
import re
import subprocess
import sys
from pathlib import Path

from . import IscorrError, check, checkpoint, kit
from .results import file_digest, method_digest

SPEC_ROW = re.compile(r"^[^:\s]+:spec(:|$)")
CORNER_ROW = re.compile(r"iscorr-plan:corners:(\w+)/(\w+)")
STUDY_ROW = re.compile(r"iscorr-plan:terminations:(\w+)/(\w+)/(\w+)/(\w+)")
STALE = 0.05
UNITS = {"rise": "%", "fall": "%", "duty": "%", "high": "mV", "low": "mV"}
STATED = re.compile(r"(rise|fall|duty|high|low) error ([-+]?\d+\.\d+) (%|mV)(?: on (\w+))?(?=[\s;,(]|$)")
# a signed or decimal figure in % or mV, or the word error before any figure in % or mV
FIGURE = re.compile(r"(?:[-+]\d+(?:\.\d+)?|\d+\.\d+)\s*(?:%|mV)(?!\w)|\berror\b[^;(]*?\d\s*(?:%|mV)(?!\w)")
MEASURED = "; cause measured at this point"
NOT_STUDIED = "; cause not studied at this point"
COMMIT = re.compile(r"\bcommit [0-9a-f]{7,40}\b")
VERDICT_PARTS = ("tables", "playback")
STATES = ("pass", "miss", "undecided")


def rows(text):
    """(key, reason) of each row, passing over comments and blank lines."""
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) < 2 or len(parts[1].split()) < 3:
            raise IscorrError(f"pending line {number}: '{line.strip()}' needs a key and a reason of three words or more")
        found.append((parts[0], parts[1].strip()))
    return found


def accuracy_rows(text):
    """Keys of the rows that name a spec row, since every spec row of iscorr bounds an accuracy figure."""
    return [key for key, _ in rows(text) if SPEC_ROW.match(key)]


def missed(table):
    """{(pad, corner)} of the corners that the written files leave out."""
    return {(match[1], match[2]) for key, _ in table if (match := CORNER_ROW.fullmatch(key))}


def checked_file(pad, corner, left_out, root):
    """The IBIS file that gives the current figures, the full one where the written file leaves the corner out."""
    folder = Path(root) / "build" / "ibis"
    return (folder / "full" if (pad, corner) in left_out else folder) / kit.file_name(pad)


def parts_for(pad, corner, left_out):
    """The whole check where the written file leaves the corner out, since no bench runs it there, else the study."""
    return ("tables", "playback", "study") if (pad, corner) in left_out else ("study",)


def stored(pad, corner, path, root, parts=("study",)):
    """The parts stored from this very file by the method of this very project, each part's verdict under "verdicts",
    or None when one is missing."""
    merged, method = {}, None
    for part in parts:
        found = Path(root) / "build" / "results" / pad / corner / f"{part}.json"
        if not found.is_file():
            return None
        try:
            data = json.loads(found.read_text())
        except (OSError, ValueError):
            return None
        if not isinstance(data, dict) or data.get("file_sha256") != file_digest(path):
            return None
        method = method or method_digest(root, corner)
        if data.get("method_sha256") != method:
            return None
        # Both the tables and the playback store "verdict", so keep each part's apart: a merged one is the last part's.
        if "verdict" in data:
            merged.setdefault("verdicts", {})[part] = data.pop("verdict")
        merged |= data
    return merged


def results(pad, corner, left_out, root=Path(".")):
    """The check stored from the same file, or else a new one without gating."""
    return gather([(pad, corner)], left_out, root)[(pad, corner)]


def gather(wanted, left_out, root=Path("."), jobs=1):
    """{(pad, corner): stored check}, with one run of iscorr check for each file and set of parts not stored."""
    found, runs = {}, {}
    for pad, corner in wanted:
        path = checked_file(pad, corner, left_out, root)
        if not path.is_file():
            raise IscorrError(f"no IBIS file {path}, so no current figures of {pad} at {corner}")
        parts = parts_for(pad, corner, left_out)
        data = stored(pad, corner, path, root, parts)
        if data is None:
            runs.setdefault((path, parts), []).append(corner)
        else:
            found[(pad, corner)] = data
    # The checks of the files run at once, so that the last points of one share the cores with the next.
    with ThreadPoolExecutor(max_workers=max(1, len(runs))) as pool:
        started = {(path, parts): pool.submit(subprocess.run, [sys.executable, "-m", "iscorr", "check", str(path.relative_to(root)),
                                                              "--corner", ",".join(corners), "--part", ",".join(parts), "-j", str(jobs)],
                                              capture_output=True, text=True, cwd=root)
                   for (path, parts), corners in runs.items()}
    for (path, parts), corners in runs.items():
        done = started[(path, parts)].result()
        if done.returncode not in (0, 1):
            raise IscorrError(f"the check of {path} at {', '.join(corners)} failed: "
                              f"{(done.stderr.strip().splitlines() or ['no message'])[-1]}")
    for pad, corner in wanted:
        if (pad, corner) in found:
            continue
        path = checked_file(pad, corner, left_out, root)
        data = stored(pad, corner, path, root, parts_for(pad, corner, left_out))
        if data is None:
            raise IscorrError(f"the check of {pad} at {corner} stored no result of {path}")
        found[(pad, corner)] = data
    return found


def corner_state(data):
    """(verdict, {part: verdict}), the worse of the tables and the playback."""
    verdicts = data.get("verdicts", {})
    states = {}
    for part in VERDICT_PARTS:
        state = verdicts.get(part, {}).get("state")
        if state not in STATES:
            raise IscorrError(f"the stored {part} of the check hold no verdict" if state is None
                              else f"the stored {part} of the check hold the unknown verdict '{state}'")
        states[part] = state
    for state in ("miss", "undecided"):
        if state in states.values():
            return state, states
    return "pass", states


def corner_error(data):
    try:
        state, states = corner_state(data)
        shown = f"{state} (" + ", ".join(f"{part} {states[part]}" for part in VERDICT_PARTS) + ")"
    except IscorrError as error:
        shown = str(error)
    worst = "; ".join(f"{name} {value:.4f} on {where} ({count} well-posed points)" if value is not None and math.isfinite(value)
                      else f"{name} nan" for name, (where, value, count) in data.get("worst", {}).items())
    return f"{shown}; {worst or 'no worst case stored'}"


def study_error(data, network, metric):
    """The signed error, or None where the study has no such point."""
    point = next((point for point in data.get("study", []) if point["network"] == network), None)
    if point is None or metric not in UNITS:
        return None
    return point["errors"][checkpoint.ERROR_KEYS[metric]]


def stated(reason, metric=None):
    """(metric, value, unit, network or None) of the error that a reason begins with, checked against the metric
    of the row's key where given."""
    match = STATED.match(reason)
    if not match:
        raise IscorrError("states no error as 'METRIC error VALUE UNIT' at the start of its reason")
    name, value, unit, network = match[1], float(match[2]), match[3], match[4]
    if unit != UNITS[name]:
        raise IscorrError(f"states its {name} error in {unit}, not in {UNITS[name]}")
    if metric is not None and name != metric:
        raise IscorrError(f"states a {name} error, while its key names {metric}")
    return name, value, unit, network


def cause_problem(reason):
    """What is wrong with the cause of a corner or termination row, or None."""
    measured, not_studied = MEASURED in reason, NOT_STUDIED in reason
    if measured and not_studied:
        return "states both a measured cause and none studied"
    if measured:
        if not COMMIT.search(reason.split(MEASURED, 1)[1]):
            return "states a measured cause without the commit of the run that measured it"
        return None
    if not_studied:
        return None
    return f"states its cause in neither form, '{MEASURED[2:]} ...' or '{NOT_STUDIED[2:]} ...'"


def corner_problems(key, reason, data):
    problems = []
    try:
        state, states = corner_state(data)
    except IscorrError as error:
        return [f"{key}: {error}"]
    if state == "pass":
        problems.append(f"{key} passes in the current check (tables pass, playback pass); remove the row and write the corner")
    try:
        metric, value, unit, network = stated(reason)
    except IscorrError as error:
        return problems + [f"{key} {error}"]
    if network is None:
        return problems + [f"{key} names no network after its {metric} error"]
    figure = next(name for name, each in check.FIGURES.items() if each == metric)
    if figure not in data.get("worst", {}):
        return problems + [f"{key}: the stored playback holds no worst case of {figure}"]
    where, current, count = data["worst"][figure]
    if current is None or not math.isfinite(current):
        place = f" on {where}" if where else f" ({count} well-posed points)"
        problems.append(f"{key} states {metric} {value:+.2f} {unit}, the current worst {metric} error has no value{place}")
        return problems
    if where != network:
        problems.append(f"{key} names {network}, the current worst {metric} error {current:+.2f} {unit} stands on {where}")
    if abs(value - current) > STALE:
        problems.append(f"{key} states {metric} {value:+.2f} {unit}, the current worst is {current:+.2f} {unit}")
    return problems


def audit(table, figures):
    """Problems of the rows against the figures {(pad, corner): stored check}."""
    problems = []
    listed = {}
    for key, reason in table:
        corner, study = CORNER_ROW.fullmatch(key), STUDY_ROW.fullmatch(key)
        if not corner and not study:
            if FIGURE.search(reason):
                problems.append(f"{key} states an error in % or mV, which the audit checks on corner and termination rows only")
            continue
        cause = cause_problem(reason)
        if cause:
            problems.append(f"{key} {cause}")
        if study:
            listed[tuple(study.groups())] = reason
        elif (corner[1], corner[2]) not in figures:
            problems.append(f"{key} names no built pad and corner")
        else:
            problems.extend(corner_problems(key, reason, figures[(corner[1], corner[2])]))
    misses = {(pad, corner, network, metric): value for (pad, corner), data in figures.items()
              for network, metric, value in data.get("study_misses", [])}
    for (pad, corner, network, metric), value in sorted(misses.items()):
        if (pad, corner, network, metric) not in listed:
            problems.append(f"the study miss of {pad} at {corner} on {network}, {metric} {value:+.2f} {UNITS.get(metric, '')}, "
                            f"has no row iscorr-plan:terminations:{pad}/{corner}/{network}/{metric}")
    for where, reason in listed.items():
        key = "iscorr-plan:terminations:" + "/".join(where)
        if where[:2] not in figures:
            problems.append(f"{key} names no built pad and corner")
        elif where not in misses:
            problems.append(f"{key} is no study miss in the current check; remove the row")
        else:
            value = misses[where]
            try:
                _, stated_value, unit, _ = stated(reason, where[3])
            except IscorrError as error:
                problems.append(f"{key} {error}")
                continue
            if value is None or not math.isfinite(value):
                problems.append(f"{key} states {stated_value:+.2f} {unit}, the current error has no value")
            elif abs(stated_value - value) > STALE:
                problems.append(f"{key} states {stated_value:+.2f} {unit}, the current error is {value:+.2f}")
    return problems


def bound_of(metric, bounds):
    return bounds[next(name for name, each in check.FIGURES.items() if each == metric)][1]


def corner_rows(figures, bounds, left_out, root=Path(".")):
    """A row for each left-out corner that does not pass, naming the gate metric with the largest share of its bound."""
    found = []
    for (pad, corner), data in sorted(figures.items()):
        if (pad, corner) not in left_out or corner_state(data)[0] == "pass":
            continue
        if not data.get("worst"):
            raise IscorrError(f"the stored playback of {pad} at {corner} holds no worst case")
        cases = {check.FIGURES[name]: case for name, case in data["worst"].items()}
        finite = [metric for metric, (_, value, _) in cases.items() if value is not None and math.isfinite(value)]
        if not finite:
            raise IscorrError(f"{pad} at {corner} has no gate metric with a value")
        metric = max(finite, key=lambda name: abs(cases[name][1]) / bound_of(name, bounds))
        where, value, _ = cases[metric]
        path = checked_file(pad, corner, left_out, root).relative_to(root)
        tables = data["verdicts"]["tables"]
        also = f"; the tables miss, {', '.join(tables['reasons'])}" if tables["state"] == "miss" else ""
        found.append(f"iscorr-plan:corners:{pad}/{corner}   {metric} error {value:+.2f} {UNITS[metric]} on {where} against the "
                     f"{bound_of(metric, bounds):g} {UNITS[metric]} bound (iscorr check {path} --corner {corner}){also}{NOT_STUDIED}")
    return found


def study_rows(figures, bounds):
    """One termination row for each study miss."""
    found = []
    for (pad, corner), data in sorted(figures.items()):
        for network, metric, value in data.get("study_misses", []):
            bound = bound_of(metric, bounds)
            found.append(f"iscorr-plan:terminations:{pad}/{corner}/{network}/{metric}   {metric} error {value:+.2f} "
                         f"{UNITS[metric]} against the {bound:g} {UNITS[metric]} bound{NOT_STUDIED}")
    return found


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else list(argv)
    listing, storing = "--rows" in arguments, "--gather" in arguments
    arguments = [argument for argument in arguments if argument not in ("--rows", "--gather")]
    jobs = max(1, min(len(os.sched_getaffinity(0)), 8))
    path = Path(arguments[0] if arguments else kit.PENDING)
    root = Path(".")
    try:
        text = kit.pending_text(path)
        table = rows(text)
        accuracy = accuracy_rows(text)
    except OSError as error:
        print(f"pending: cannot read the pending list {path}: {error.strerror}", file=sys.stderr)
        return 2
    except IscorrError as error:
        print(f"pending: {error}", file=sys.stderr)
        return 2
    left_out = missed(table)
    figures, failures = {}, []
    try:
        figures = gather([(pad, corner) for pad in kit.BUILT for corner in kit.corners()], left_out, root, jobs)
    except IscorrError as error:
        failures.append(str(error))
    if storing:
        # Only the runs: the audit that follows reads what they stored, and runs again whatever they could not store.
        for failure in failures:
            print(f"pending: {failure}", file=sys.stderr)
        if not failures:
            print(f"pending: the checks of {len(figures)} pad and corner pairs are stored for the audit")
        return 1 if failures else 0
    if listing:
        try:
            bounds = kit.bounds()
            for row in corner_rows(figures, bounds, left_out, root) + study_rows(figures, bounds):
                print(row)
        except IscorrError as error:
            failures.append(str(error))
        for failure in failures:
            print(f"pending: {failure}", file=sys.stderr)
        return 1 if failures else 0
    for key, reason in table:
        print(f"{key:44s} {reason}")
        match = CORNER_ROW.fullmatch(key)
        study = STUDY_ROW.fullmatch(key)
        if match and (match[1], match[2]) in figures:
            print(f"{'':44s} current error: {corner_error(figures[(match[1], match[2])])}")
        elif study and tuple(study.groups()[:2]) in figures:
            value = study_error(figures[tuple(study.groups()[:2])], study[3], study[4])
            shown = "no such point in the study" if value is None else f"{value:+.2f} {UNITS[study[4]]}"
            print(f"{'':44s} current error: {shown}")
    problems = failures + audit(table, figures)
    for problem in problems:
        print(f"pending: {problem}", file=sys.stderr)
    if accuracy:
        print(f"pending: accuracy rows stand on the list: {', '.join(accuracy)}", file=sys.stderr)
    return 1 if accuracy or problems else 0


if __name__ == "__main__":
    sys.exit(main())
