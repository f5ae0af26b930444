import argparse
import json
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import output_stage_fit as study

from iscorr import checkpoint, kit, netlist, testbench

PAD = "sg13g2_IOPadOut4mA"
PATCH = study.ROOT / "tests" / "faults" / "nmos_length.patch"
PAD_VOLTAGES = (0.4, 1.65, 3.3)
NETWORKS = ("r0_z30_td50p_c0p5", "r60_z90_td390p_c0p5")


def netlists(folder):
    """{label: working netlist} of the sound pad and of the pad with the planted fault, the latter patched in a copy."""
    sound = netlist.require(study.ROOT)
    faulty = folder / "faulty"
    shutil.rmtree(faulty, ignore_errors=True)
    (faulty / netlist.FOLDER).mkdir(parents=True)
    shutil.copy2(sound, faulty / netlist.FOLDER / netlist.NAME)
    applied = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(PATCH)], cwd=faulty, capture_output=True, text=True)
    if applied.returncode:
        raise SystemExit(f"nmos_length: {PATCH.name} does not apply: {applied.stdout.strip()}")
    return {"sound": sound, "faulty": faulty / netlist.FOLDER / netlist.NAME}


def pad_job(label, cells, corner_name):
    """Pull-down current at the pad voltages and the transistor's fall time on each network, for one netlist."""
    corner = kit.corner(corner_name)
    name, ports = kit.built_pad(PAD)
    session, folder = study.session("nmos_length", f"{name}_{label}", corner_name)
    bench = testbench.Bench(session, name, ports, corner, corner.header(), Path(cells))
    try:
        low, off = bench.iv_points("low", PAD_VOLTAGES), bench.iv_points("off", PAD_VOLTAGES)
        result = {"label": label, "corner": corner_name, "pulldown_a": dict(zip(map(str, PAD_VOLTAGES), np.abs(low["pad"] - off["pad"]).tolist())),
                  "fall_s": {}, "step_s": {}}
        for network in NETWORKS:
            path = study.ROOT / "tests" / "cases" / f"{network}.cir"
            point = checkpoint.run_point(bench, None, "no model in this study", path, checkpoint.events_for, testbench.EDGE)
            result["fall_s"][network], result["step_s"][network] = point.transistor.fall, point.step
        return result
    finally:
        (folder / "ngspice.log").write_text(session.log())


def report(results, write=print):
    by = {result["label"]: result for result in results}
    write(f"{PAD} at {results[0]['corner']}, sound pad against finger Xclamp_g1 of sg13g2_Clamp_N2N2D at twice its length")
    write(f"  {'quantity':38s} {'sound':>10s} {'faulty':>10s} {'change %':>9s}")
    for volts in PAD_VOLTAGES:
        sound, faulty = by["sound"]["pulldown_a"][str(volts)], by["faulty"]["pulldown_a"][str(volts)]
        write(f"  {f'pull-down current at {volts:g} V (mA)':38s} {sound * 1e3:10.4f} {faulty * 1e3:10.4f} {(faulty / sound - 1) * 100:9.2f}")
    for network in NETWORKS:
        sound, faulty = by["sound"]["fall_s"][network], by["faulty"]["fall_s"][network]
        write(f"  {f'fall time on {network} (ps)':38s} {sound * 1e12:10.1f} {faulty * 1e12:10.1f} {(faulty / sound - 1) * 100:9.2f}")


def main(argv=None):
    options = argparse.ArgumentParser(description="pull-down current and fall time of sg13g2_IOPadOut4mA with and without the planted NMOS fault")
    options.add_argument("--corner", default="typ", choices=study.CORNERS)
    options.add_argument("-o", "--output", default=str(study.STUDY / "nmos_length.json"))
    options = options.parse_args(argv)
    started = time.time()
    folder = study.STUDY / "nmos_length"
    arguments = [(label, str(cells), options.corner) for label, cells in netlists(folder).items()]
    results = study.gather(pad_job, arguments, study.MOST_JOBS)
    failed = [result for result in results if "failed" in result]
    for result in failed:
        print(f"failed: {' '.join(result['job'])}: {result['failed']}")
    output = Path(options.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    tree = study.revision()
    output.write_text(json.dumps({"command": " ".join(sys.argv), "revision": tree, "seconds": time.time() - started, "results": results},
                                 indent=1, default=float) + "\n")
    if failed:
        return 1
    report(results)
    print(f"\nworked {time.time() - started:.0f} s at {tree}; raw numbers in {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
