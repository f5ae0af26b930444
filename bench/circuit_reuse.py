import argparse
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from iscorr import netlist  # noqa: E402

from line_breakpoints import line_control  # noqa: E402

VARIANTS = ("kept", "reset", "removed")

# One check point in a process of its own, in a fresh working folder with an empty cache, so that a death of the
# process is the death of that point alone. The product resets the circuit; the other two variants keep it loaded or
# remove it and load the deck again.
POINT = """
import json, os, sys
sys.path.insert(0, {root!r})
from pathlib import Path
from iscorr import check, cli, kit, spice
from iscorr.ibis import parser
if {variant!r} == "kept":
    spice.holds_line = lambda text: False
if {variant!r} == "removed":
    plain = spice.Session.command

    def command(self, text, what=""):
        if text != "reset":
            return plain(self, text, what)
        plain(self, "remcirc", what)
        self.loaded = None

    spice.Session.command = command
pad, model = cli.model_of(parser.parse(Path({ibis!r})))
_, ports = kit.pad(pad)
os.chdir({folder!r})
found = check.check_job(pad, ports, {corner!r}, model, ({part!r}, {network!r}), None, {folder!r})
print(json.dumps(found["point"].errors))
"""


def main():
    parser = argparse.ArgumentParser(description="deaths of one check point in fresh processes, with the circuit kept for "
                                                 "the next analysis, reset, or removed and loaded again after each "
                                                 "transient on a line")
    parser.add_argument("--ibis", default="build/ibis/sg13g2_iopadout4ma.ibs")
    parser.add_argument("--corner", default="slow")
    parser.add_argument("--net", default="tests/cases/terminations/series_parallel.cir")
    parser.add_argument("--runs", type=int, default=20, help="runs of each variant")
    parser.add_argument("--variant", action="append", choices=VARIANTS, help="one variant (default: all three)")
    parser.add_argument("--abs", action="store_true", help="ABS on each line, as at the commit where deaths were seen")
    options = parser.parse_args()
    if options.runs < 1:
        parser.error(f"--runs takes a count of one or more, got {options.runs}")

    network = Path(options.net).resolve()
    part = "study" if network.parent.name == "terminations" else "playback"
    source = netlist.require(Path("."))
    scratch = Path(tempfile.mkdtemp(prefix="circuit_reuse_net_"))
    if options.abs:
        controlled = scratch / network.parent.name / network.name
        controlled.parent.mkdir()
        controlled.write_text(line_control(network.read_text()))
        network = controlled
    for variant in options.variant or VARIANTS:
        deaths, results = 0, set()
        for _ in range(options.runs):
            folder = Path(tempfile.mkdtemp(prefix="circuit_reuse_"))
            (folder / "build" / "netlist").mkdir(parents=True)
            for name in (netlist.NAME, netlist.STAMP):
                shutil.copy(source.parent / name, folder / "build" / "netlist" / name)
            code = POINT.format(root=str(ROOT), variant=variant, ibis=str(Path(options.ibis).resolve()), folder=str(folder),
                                corner=options.corner, part=part, network=str(network))
            done = subprocess.run([sys.executable, "-c", code], capture_output=True, text=True)
            if done.returncode == 0:
                results.add(done.stdout.strip().splitlines()[-1])
            else:
                deaths += 1
            shutil.rmtree(folder, ignore_errors=True)
        print(f"circuit {variant:8s} {deaths} of {options.runs} runs died; the runs that ended gave {len(results)} distinct "
              f"result{'s' if len(results) != 1 else ''}" + (f": {sorted(results)[0]}" if len(results) == 1 else ""))
    shutil.rmtree(scratch, ignore_errors=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
