import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

from . import IscorrError, check, kit

SPEC_ROW = re.compile(r"^[^:\s]+:spec(:|$)")
CORNER_ROW = re.compile(r"iscorr-plan:corners:(\w+)/(\w+)")
STUDY_ROW = re.compile(r"iscorr-plan:terminations:(\w+)/(\w+)/(\w+)/(\w+)")
STALE = 0.05
UNITS = {"rise": "%", "fall": "%", "duty": "%", "high": "mV", "low": "mV"}


def rows(text):
    """(key, reason) of each row of a pending list; comments and blank lines are passed over."""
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
    """Rows that name a spec row. Every spec row of iscorr bounds an error against the transistor pad (playback,
    I-V midpoints, C_comp) or the count of well-posed points behind those errors, so none may be pending."""
    return [key for key, _ in rows(text) if SPEC_ROW.match(key)]


def missed(table):
    """{(pad, corner)} of the corners that the written files leave out."""
    return {(match[1], match[2]) for key, _ in table if (match := CORNER_ROW.fullmatch(key))}


def checked_file(pad, corner, left_out, root):
    """The file whose check gives the current figures of a pad and corner: the full file where the written one
    leaves the corner out."""
    folder = Path(root) / "build" / "ibis"
    return (folder / "full" if (pad, corner) in left_out else folder) / kit.file_name(pad)


def parts_for(pad, corner, left_out):
    """The parts of the check whose figures the list needs: the termination study of every built pad and corner, and
    the whole check where the corner is left out of the written file, since no bench runs it there."""
    return ("tables", "playback", "study") if (pad, corner) in left_out else ("study",)


def stored(pad, corner, path, root, parts=("study",)):
    """The stored parts of a check of this very file, merged into one record, or None when one is missing."""
    merged = {}
    for part in parts:
        found = Path(root) / "build" / "results" / pad / corner / f"{part}.json"
        if not found.is_file():
            return None
        try:
            data = json.loads(found.read_text())
        except (OSError, ValueError):
            return None
        if data.get("file_sha256") != check.file_digest(path):
            return None
        merged |= data
    return merged


def results(pad, corner, left_out, root=Path(".")):
    """The current check of one pad and corner: the stored one when it was made of the same file, or else a new
    check without gating."""
    return gather([(pad, corner)], left_out, root)[(pad, corner)]


def gather(wanted, left_out, root=Path("."), jobs=1):
    """{(pad, corner): stored check} of each wanted pair. Pairs without a stored check of their current file are
    checked again, one run of iscorr check for each file and set of parts, with all its corners."""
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
    for (path, parts), corners in runs.items():
        done = subprocess.run([sys.executable, "-m", "iscorr", "check", str(path.relative_to(root)), "--corner", ",".join(corners),
                               "--part", ",".join(parts), "-j", str(jobs)], capture_output=True, text=True, cwd=root)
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


def corner_error(data):
    worst = "; ".join(f"{name} {value:.4f} on {where} ({count} well-posed points)" if value is not None and math.isfinite(value)
                      else f"{name} nan" for name, (where, value, count) in data["worst"].items())
    return f"{data['verdict']['state']}; {worst}"


def study_error(data, network, metric):
    """The signed error of one metric of the study on one network, or None where the study has no such point."""
    point = next((point for point in data.get("study", []) if point["network"] == network), None)
    if point is None or metric not in UNITS:
        return None
    return point["errors"][check.ERROR_KEYS[metric]]


def audit(table, figures):
    """Problems of the termination rows against the current figures {(pad, corner): stored check}: a study miss
    without its row, a row whose point no longer misses, and a row whose stated error is not the current one."""
    problems = []
    listed = {}
    for key, reason in table:
        match = STUDY_ROW.fullmatch(key)
        if match:
            listed[tuple(match.groups())] = reason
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
                stated, unit = kit.stated_error(reason)
            except IscorrError:
                problems.append(f"{key} states no error")
                continue
            if math.isfinite(value) and abs(stated - value) > STALE:
                problems.append(f"{key} states {stated:+.2f} {unit}, the current error is {value:+.2f}")
    return problems


CAUSES = {
    "fall": "the two-table form scales the full-drive pull-down table, while the pad's partly-on NMOS saturates on a load "
            "with a DC path (reference manual, section Termination study)",
    "rise": "the two-table form scales the full-drive pull-up table, while the pad's partly-on PMOS saturates on a load "
            "with a DC path (reference manual, section Termination study)",
}


def study_rows(figures, bounds):
    """The termination rows that the current figures call for, one for each study miss."""
    names = {metric: figure for figure, metric in check.FIGURES.items()}
    found = []
    for (pad, corner), data in sorted(figures.items()):
        for network, metric, value in data.get("study_misses", []):
            bound = bounds[names[metric]][1]
            cause = CAUSES.get(metric, "a load with a DC path at the far end, outside the form that the model was correlated on "
                                       "(reference manual, section Termination study)")
            found.append(f"iscorr-plan:terminations:{pad}/{corner}/{network}/{metric}   {metric} error {value:+.2f} "
                         f"{UNITS[metric]} against the {bound:g} {UNITS[metric]} bound; cause: {cause}")
    return found


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else list(argv)
    listing = "--rows" in arguments
    arguments = [argument for argument in arguments if argument != "--rows"]
    jobs = max(1, min(len(os.sched_getaffinity(0)), 8))
    path = Path(arguments[0] if arguments else kit.PENDING)
    root = Path(".")
    try:
        text = path.read_text()
        table = rows(text)
        accuracy = accuracy_rows(text)
    except (OSError, IscorrError) as error:
        print(f"pending: {error}", file=sys.stderr)
        return 2
    left_out = missed(table)
    figures, failures = {}, []
    try:
        figures = gather([(pad, corner) for pad in kit.BUILT for corner in kit.corners()], left_out, root, jobs)
    except IscorrError as error:
        failures.append(str(error))
    if listing:
        for row in study_rows(figures, kit.bounds()):
            print(row)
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
