import argparse
import csv
import os
import shutil
import subprocess
import sys
import tempfile
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/iscorr.toml"
# The copy takes the built files that the check reads; the run folders and earlier sign-off reports stay behind.
LEFT_BEHIND = ("/.git", "/build/signoff", "/build/runs", "/build/study")


def fault_entry(name):
    entries = tomllib.loads((ROOT / CONFIG).read_text()).get("fault", [])
    found = [entry for entry in entries if entry.get("name") == name]
    if not found:
        raise SystemExit(f"fault_spec: {CONFIG} has no [[fault]] named {name}; it has {', '.join(entry.get('name', '?') for entry in entries)}")
    return found[0]


def limits():
    """({row: (least, greatest)}, [corner]) of the limits file."""
    table = tomllib.loads((ROOT / "signoff" / "iscorr.limits.toml").read_text())
    return {row["name"]: (row.get("min"), row.get("max")) for row in table["spec"]}, [corner["name"] for corner in table["corner"]]


def judged(value, bound):
    least, greatest = bound
    if value != value:
        return "fail"
    return "fail" if (least is not None and value < least) or (greatest is not None and value > greatest) else "pass"


def main(argv=None):
    options = argparse.ArgumentParser(description="every spec row at every corner on a copy of the project with one planted fault")
    options.add_argument("fault", help="name of a [[fault]] entry of signoff/iscorr.toml")
    options.add_argument("-j", "--jobs", type=int, default=2)
    options = options.parse_args(argv)
    entry = fault_entry(options.fault)
    started = time.time()
    copy = Path(tempfile.mkdtemp(prefix="iscorr-fault-", dir="/var/tmp")) / "iscorr"
    try:
        subprocess.run(["rsync", "-a", *(f"--exclude={path}" for path in LEFT_BEHIND), f"{ROOT}/", f"{copy}/"], check=True)
        environment = {"PYTHONPATH": str(copy)}
        if "patch" in entry:
            subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(ROOT / entry["patch"])], cwd=copy, check=True)
        if "build" in entry:
            subprocess.run(["bash", "-eo", "pipefail", "-c", entry["build"]], cwd=copy, check=True, env={**os.environ, **environment})
        out = copy / "build" / "signoff" / "fault"
        subprocess.run(["signoff", "run", CONFIG, "--only", "spec", "--out", str(out), "-j", str(options.jobs)], cwd=copy,
                       env={**os.environ, **environment}, check=False)
        values = out / "spec" / "values.csv"
        if not values.is_file():
            raise SystemExit(f"fault_spec: the spec run of the copy wrote no {values.relative_to(copy)}")
        with values.open() as stream:
            measured = list(csv.DictReader(stream))
    finally:
        shutil.rmtree(copy.parent, ignore_errors=True)
    bounds, corners = limits()
    print(f"spec rows of a copy with the fault {options.fault} ({entry.get('patch', 'no patch')})")
    print(f"  {'row':22s} {'corner':6s} {'value':>12s} {'unit':4s} status")
    found = items(measured, bounds, corners)
    for name, corner, value, unit, status in found:
        shown = "no value" if value is None else f"{value:.6g}"
        print(f"  {name:22s} {corner:6s} {shown:>12s} {unit:4s} {status}")
    failed = [f"{name} at {corner}" for name, corner, _, _, status in found if status == "fail"]
    print(f"\n{len(failed)} of {len(found)} items fail: {', '.join(failed) or 'none'}; {time.time() - started:.0f} s")
    return 0


def items(measured, bounds, corners):
    """(row, corner, value, unit, status) of every row at every corner. A row that printed nan or nothing at a
    corner is absent from values.csv, and fails there with no value."""
    values = {(row["row"], row["where"]): row for row in measured}
    found = []
    for name, bound in bounds.items():
        for corner in corners:
            row = values.get((name, corner))
            if row is None:
                found.append((name, corner, None, "", "fail"))
                continue
            value = float(row["value"])
            found.append((name, corner, value, row["unit"], judged(value, bound)))
    return found


if __name__ == "__main__":
    sys.exit(main())
