import argparse
import importlib.util
import json
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from iscorr import IscorrError, testbench  # noqa: E402
from iscorr.ibis import model as ibis  # noqa: E402
from iscorr.ibis import parser  # noqa: E402
from iscorr.spice import SimulationError  # noqa: E402

SPEC = importlib.util.spec_from_file_location("check_cost", ROOT / "bench" / "check_cost.py")
check_cost = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(check_cost)

PARTS = {"vt.sp": "V-t", "iv.sp": "I-V", "iv_points.sp": "I-V", "ccomp_ac.sp": "C_comp AC", "ccomp_ramp.sp": "ramp"}
DECK = re.compile(r", deck (\S+)")
KEYWORD = re.compile(r"(?m)^\[([^\]]+)\]")
VT_SECTIONS = ("rising waveform", "falling waveform")
LEFT_ALONE = ("date",)


class CompareError(IscorrError):
    pass


def vt_difference(before, after):
    """Largest difference of two V-t columns, each linear between its points, over the union of their time points,
    as a fraction of the swing of the first."""
    for t, v in (before, after):
        if len(t) < 2 or len(t) != len(v) or not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
            raise CompareError("a V-t column is empty, NA or of a length other than its time points")
    try:
        return testbench.movement(after, before)
    except SimulationError:
        raise CompareError("the V-t column has no swing") from None


def sections(text):
    """{keyword: [text of each occurrence]} of an IBIS file, keywords in lower case."""
    found = {}
    marks = list(KEYWORD.finditer(text))
    for index, mark in enumerate(marks):
        end = marks[index + 1].start() if index + 1 < len(marks) else len(text)
        found.setdefault(mark[1].strip().lower(), []).append(text[mark.start():end])
    return found


def changed_sections(before, after):
    """Keywords other than the V-t tables and the date whose text differs between the two files."""
    first, second = sections(before), sections(after)
    return sorted(keyword for keyword in set(first) | set(second)
                  if keyword not in VT_SECTIONS + LEFT_ALONE and first.get(keyword) != second.get(keyword))


def compare_files(before_path, after_path):
    """(V-t rows, ramp rows, changed keywords) of two IBIS files of one pad."""
    before, after = parser.parse(before_path), parser.parse(after_path)
    if set(before.models) != set(after.models):
        raise CompareError(f"{before_path} and {after_path} hold different models")
    rows, ramps = [], []
    for name, first in before.models.items():
        second = after.models[name]
        for edge in ("rising", "falling"):
            waves, others = getattr(first, edge), getattr(second, edge)
            if not waves or len(waves) != len(others):
                raise CompareError(f"{name}: the {edge} waveforms of the two files do not pair up")
            for wave, other in zip(waves, others):
                for column in ibis.COLUMNS:
                    if not wave.table.has(column):
                        continue
                    moved = vt_difference((wave.table.x, wave.table.column(column)), (other.table.x, other.table.column(column)))
                    rows.append({"model": name, "edge": edge, "v_fixture": wave.fixture_voltage(column), "column": column,
                                 "points": (len(wave.table.x), len(other.table.x)), "moved": moved})
        for edge in ("rising", "falling"):
            for column in ibis.COLUMNS:
                pair = getattr(first.ramp, edge)[column], getattr(second.ramp, edge)[column]
                if pair[0] is not None:
                    ramps.append({"model": name, "edge": edge, "column": column, "before": pair[0], "after": pair[1]})
    text = [Path(path).read_text(encoding="latin-1") for path in (before_path, after_path)]
    return rows, ramps, changed_sections(*text)


def part_seconds(path):
    """{part: (ngspice seconds, analyses)} of one extraction job's analyses file."""
    totals, spent = {}, check_cost.read_analyses(path)
    for record, spent in zip(json.loads(Path(path).read_text()), spent):
        deck = DECK.search(record.get("what", ""))
        if deck is None or deck[1] not in PARTS:
            raise CompareError(f"{path}: the analysis '{record.get('what', '')}' names no deck of the extraction")
        seconds, count = totals.get(PARTS[deck[1]], (0.0, 0))
        totals[PARTS[deck[1]]] = (seconds + spent, count + 1)
    return totals


def main(arguments=None):
    command = argparse.ArgumentParser(description="V-t tables and ngspice seconds of two cold extractions")
    command.add_argument("before", type=Path, help="folder with the IBIS files and runs/PAD/CORNER of the first extraction")
    command.add_argument("after", type=Path, help="the same of the second extraction")
    options = command.parse_args(arguments)
    files = sorted(options.before.glob("**/*.ibs"))
    jobs = sorted(options.before.glob("runs/*/*"))
    if not files or not jobs:
        raise CompareError(f"{options.before} holds no IBIS file or no runs/PAD/CORNER folder")
    worst = 0.0
    for before_path in files:
        after_path = options.after / before_path.relative_to(options.before)
        rows, ramps, changed = compare_files(before_path, after_path)
        print(f"{before_path.relative_to(options.before)}")
        for row in rows:
            worst = max(worst, row["moved"])
            print(f"  {row['edge']:7s} into {row['v_fixture']:g} V {row['column']:3s}  {row['points'][0]:4d} and {row['points'][1]:4d} points, "
                  f"moved {row['moved'] * 100:.4f} % of the swing")
        for ramp in ramps:
            (dv, dt), (dv_after, dt_after) = ramp["before"], ramp["after"]
            print(f"  ramp {ramp['edge']:7s} {ramp['column']:3s}  dV {dv:.6g} and {dv_after:.6g} V, dt {dt * 1e12:.6g} and {dt_after * 1e12:.6g} ps")
        print(f"  other sections changed: {', '.join(changed) if changed else 'none'}")
    for runs in jobs:
        first = part_seconds(runs / "analyses.json")
        second = part_seconds(options.after / runs.relative_to(options.before) / "analyses.json")
        parts = sorted(set(first) | set(second))
        print(f"{runs.parent.name} at {runs.name}: " + ", ".join(
            f"{part} {first.get(part, (0.0, 0))[0]:.2f} s to {second.get(part, (0.0, 0))[0]:.2f} s" for part in parts))
    within = worst < testbench.VT_TOLERANCE
    print(f"largest V-t difference {worst * 100:.4f} % of the swing, {'within' if within else 'not within'} "
          f"{testbench.VT_TOLERANCE * 100:g} %")
    return 0 if within else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except IscorrError as error:
        print(f"vt_compare: {error}", file=sys.stderr)
        sys.exit(2)
