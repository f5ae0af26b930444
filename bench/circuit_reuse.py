import argparse
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from iscorr import netlist  # noqa: E402

# One check point in a process of its own, in a fresh working folder with an empty cache, so that a death of the
# process is the death of that point alone.
POINT = """
import json, os, sys
sys.path.insert(0, {root!r})
from pathlib import Path
from iscorr import check, cli, kit, spice
from iscorr.ibis import parser
if {keep!r}:
    spice.holds_line = lambda text: False
pad, model = cli.model_of(parser.parse(Path({ibis!r})))
_, ports = kit.pad(pad)
os.chdir({folder!r})
found = check.check_job(pad, ports, {corner!r}, model, ({part!r}, {network!r}), None, {folder!r})
print(json.dumps(found["point"].errors))
"""


def main():
    parser = argparse.ArgumentParser(description="deaths of one check point in fresh processes, with the circuit kept for "
                                                 "the next analysis and with it removed after each transient on a line")
    parser.add_argument("--ibis", default="build/ibis/sg13g2_iopadout4ma.ibs")
    parser.add_argument("--corner", default="slow")
    parser.add_argument("--net", default="tests/cases/terminations/series_parallel.cir")
    parser.add_argument("--runs", type=int, default=20, help="runs of each variant")
    options = parser.parse_args()

    network = Path(options.net).resolve()
    part = "study" if network.parent.name == "terminations" else "playback"
    source = netlist.require(Path("."))
    for keep in (True, False):
        label = "circuit kept" if keep else "circuit removed"
        deaths, results = 0, set()
        for _ in range(options.runs):
            folder = Path(tempfile.mkdtemp(prefix="circuit_reuse_"))
            (folder / "build" / "netlist").mkdir(parents=True)
            for name in (netlist.NAME, netlist.STAMP):
                shutil.copy(source.parent / name, folder / "build" / "netlist" / name)
            code = POINT.format(root=str(ROOT), keep=keep, ibis=str(Path(options.ibis).resolve()), folder=str(folder),
                                corner=options.corner, part=part, network=str(network))
            done = subprocess.run([sys.executable, "-c", code], capture_output=True, text=True)
            if done.returncode == 0:
                results.add(done.stdout.strip().splitlines()[-1])
            else:
                deaths += 1
            shutil.rmtree(folder, ignore_errors=True)
        print(f"{label:22s} {deaths} of {options.runs} runs died; the runs that ended gave {len(results)} distinct result"
              f"{'s' if len(results) != 1 else ''}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
