import argparse
import re
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from iscorr import check, checkpoint, kit, netlist, playback, testbench  # noqa: E402
from iscorr.spice import Session  # noqa: E402

SLOPE = 1e5


def line_control(text, slope=SLOPE):
    """The network with ABS on each lossless line that sets none."""
    lines = []
    for line in text.splitlines():
        body, comment = (line.split(";", 1) + [None])[:2]
        if re.match(r"(?i)^\s*t\S*\s", body) and not re.search(r"(?i)\babs\s*=", body):
            body = f"{body.rstrip()} abs={slope:g}"
            line = body if comment is None else f"{body} ;{comment}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="time points of one transistor run with the network's lines as written "
                                                 "and with line control")
    parser.add_argument("--pad", default="sg13g2_IOPadOut4mA")
    parser.add_argument("--corner", default="slow")
    parser.add_argument("--net", default="tests/cases/r60_z30_td3n_c3p2.cir")
    parser.add_argument("--half", type=float, default=1280.0, help="half period in ns")
    parser.add_argument("--step", type=float, default=3.0, help="uniform maximum step in ns")
    parser.add_argument("--slope", type=float, default=SLOPE, help="ABS of each line in V/s")
    options = parser.parse_args()

    corner = kit.corner(options.corner)
    name, ports = kit.built_pad(options.pad)
    scratch = Path(tempfile.mkdtemp(prefix="line_breakpoints_"))
    session = Session(scratch / "run", "", scratch)
    bench = testbench.Bench(session, name, ports, corner, corner.header(), netlist.require(Path(".")))
    source = Path(options.net)
    controlled = scratch / source.name
    controlled.write_text(line_control(source.read_text(), options.slope))

    half, step = options.half * 1e-9, options.step * 1e-9
    events = checkpoint.events_for(half)
    stop = checkpoint.FIRST_EDGE + 2.5 * half
    print(f"{name} at {corner.name} on {source.stem}, half period {options.half:g} ns, maximum step {options.step:g} ns")
    for label, path in (("lines as written", source), (f"ABS={options.slope:g} on each line", controlled)):
        found = bench.run("playback_transistor.sp", [f"tran {step / 10:.4g} {stop:.6g} 0 {step:.4g}"], ["time", "probe"], label,
                          network=source.stem, network_file=path.resolve(), ports=" ".join(ports), enable="",
                          stimulus=playback.stimulus(events, corner.vdd, testbench.EDGE, stop))
        record = session.analyses[-1]
        windows = check.metrics.windows(found["time"], found["probe"], checkpoint.FIRST_EDGE, half)
        measured = check.metrics.measure(found["time"], found["probe"], windows)
        print(f"  {label:24s} {record['points']:7d} time points, {record['seconds']:6.2f} s, rise {measured.rise * 1e9:.4f} ns, "
              f"fall {measured.fall * 1e9:.4f} ns")


if __name__ == "__main__":
    main()
