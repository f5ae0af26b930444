import argparse
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from iscorr import checkpoint, cli, kit, metrics, netlist, networks, testbench  # noqa: E402

LIMITS = (0.01, 0.05)


def classify_job(pad, corner_name, network):
    """{limit: {metric: well posed}} of one gate point, from the transistor reference that the check keeps."""
    corner = kit.corner(corner_name)
    name, ports = kit.built_pad(pad)
    session, folder = testbench.session_for(f"crossing_limit_{name}", corner_name, kit.ROOT, Path(network).stem)
    kept = {}
    judge = metrics.well_posed

    # the last call of the rule inside run_point is the one on the kept run
    def recording(t, v, windows, found, **options):
        kept["arguments"] = (t, v, windows, found)
        return judge(t, v, windows, found, **options)

    metrics.well_posed = recording
    try:
        bench = testbench.Bench(session, name, ports, corner, corner.header(), netlist.require(kit.ROOT))
        checkpoint.run_point(bench, None, "not played: only the transistor is classified", network, checkpoint.events_for, testbench.EDGE)
    finally:
        metrics.well_posed = judge
        (folder / "ngspice.log").write_text(session.log())
    return {limit: {metric: not reasons for metric, reasons in judge(*kept["arguments"], limit=limit).items()} for limit in LIMITS}


def main(argv=None):
    options = argparse.ArgumentParser(description="well-posed gate points at the crossing limits of 1 % and 5 % of the edge time")
    options.add_argument("--pad", action="append", choices=kit.BUILT)
    options.add_argument("-j", "--jobs", type=int, default=2)
    options = options.parse_args(argv)
    started = time.time()
    gate = networks.networks()
    arguments = [(pad, corner, str(path)) for pad in options.pad or kit.BUILT for corner in kit.corners() for path in gate]
    outcomes = cli.gather_jobs(classify_job, arguments, max(1, options.jobs), lambda pad, corner, network: f"{pad} at {corner} on {Path(network).stem}")
    failed = [(each, outcome) for each, outcome in zip(arguments, outcomes) if isinstance(outcome, Exception)]
    print(f"well-posed points of {len(gate)} gate networks for rise, fall and duty cycle, at each crossing limit")
    print(f"{'pad':22s} {'corner':6s} " + " ".join(f"{f'{limit:.0%} limit':>14s}" for limit in LIMITS))
    for pad in options.pad or kit.BUILT:
        for corner in kit.corners():
            found = [outcome for (each_pad, each_corner, _), outcome in zip(arguments, outcomes)
                     if each_pad == pad and each_corner == corner and not isinstance(outcome, Exception)]
            counts = [", ".join(str(sum(point[limit][metric] for point in found)) for metric in ("rise", "fall", "duty")) for limit in LIMITS]
            print(f"{pad:22s} {corner:6s} " + " ".join(f"{count:>14s}" for count in counts))
    for (pad, corner, network), error in failed:
        print(f"failed: {pad} at {corner} on {Path(network).stem}: {error}")
    print(f"{len(arguments)} points in {time.time() - started:.0f} s")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
