import sys
from pathlib import Path

import numpy as np

from . import extract, kit, netlist, testbench

PADS = ("sg13g2_IOPadOut4mA", "sg13g2_IOPadOut16mA")
VARIANTS = {"kit": None, "nbv dropped": "nbv", "tt dropped": "tt"}


def variant_netlist(drop, root="."):
    """The working netlist without the diode parameter drop, or with the kit's own diode models for drop None."""
    folder = Path(root) / "build" / "hazard"
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"sg13g2_io_{drop or 'kit'}.spi"
    if drop:
        text = netlist.render(drop)
    else:
        source = kit.io_netlist().read_text()
        text = "\n".join([source] + [netlist.driver_off(pad, source) for pad in PADS])
    path.write_text(text)
    return path.resolve()


def _bench(pad, corner_name, variant, root):
    corner = kit.corner(corner_name)
    name, ports = kit.pad(pad)
    session, _ = testbench.session_for(f"hazard_{pad}_{variant.replace(' ', '_')}", corner_name, root)
    path = Path(root) / "build" / "hazard" / f"sg13g2_io_{VARIANTS[variant] or 'kit'}.spi"
    return testbench.Bench(session, name, ports, corner, corner.header(), path.resolve())


def clamp_job(pad, corner_name, variant, root="."):
    sweep = _bench(pad, corner_name, variant, root).iv_sweep("off")
    return {"v": sweep["v"], "pad": sweep["pad"]}


def edge_job(pad, corner_name, variant, root="."):
    bench = _bench(pad, corner_name, variant, root)
    found = {}
    for edge, v_fixture in (("rising", 0.0), ("falling", bench.corner.iovdd)):
        wave = bench.waveform(edge, v_fixture)
        found[edge] = extract.ramp(wave.t, wave.v)[1]
    return found


def job_name(pad, corner_name, variant, root="."):
    return f"{pad} at {corner_name}, {variant}"


def main(argv=None):
    from . import IscorrError
    from .cli import jobs_default, run_jobs, writable_folder

    given = sys.argv[1:] if argv is None else list(argv)
    try:
        if given:
            raise IscorrError(f"python3 -m iscorr.hazard takes no arguments, got {' '.join(given)}")
        for folder in ("hazard", "runs", "cache"):
            writable_folder(Path("build") / folder, "the working folder")
        corners = list(kit.corners())
        for drop in VARIANTS.values():
            variant_netlist(drop)

        def each(job, variants):
            arguments = [(pad, corner, variant) for pad in PADS for corner in corners for variant in variants]
            return dict(zip(arguments, run_jobs(job, arguments, jobs_default(), job_name)))

        clamps = each(clamp_job, ("kit", "nbv dropped"))
        clamp_table(clamps, corners)
        edges = each(edge_job, ("nbv dropped", "tt dropped"))
        edge_table(edges, corners)
    except IscorrError as error:
        print(f"hazard: {error}", file=sys.stderr)
        return 2
    except OSError as error:
        if error.filename is None:
            raise
        print(f"hazard: {error.filename}: {error.strerror}", file=sys.stderr)
        return 2
    return 0


def clamp_table(clamps, corners):
    print("DC clamp current with the driver off, -3.6 V to 7.2 V: working models (nbv dropped) against the kit's")
    print(f"{'pad':22s} {'corner':6s} {'largest |I| mA':>14s} {'worst difference':>18s} {'at V':>6s}")
    for pad in PADS:
        for corner in corners:
            kit_run, work = clamps[(pad, corner, "kit")], clamps[(pad, corner, "nbv dropped")]
            inside = (kit_run["v"] >= -3.6 - 1e-9) & (kit_run["v"] <= 7.2 + 1e-9)
            difference = np.abs(work["pad"] - kit_run["pad"])[inside]
            scale = np.abs(kit_run["pad"][inside])
            worst = int(np.argmax(difference / np.maximum(scale, 1e-6)))
            relative = difference[worst] / max(scale[worst], 1e-12) * 100
            print(f"{pad:22s} {corner:6s} {scale.max() * 1e3:14.3f} {difference[worst] * 1e9:9.3g} nA {relative:6.3g} % {kit_run['v'][inside][worst]:6.2f}")


def edge_table(edges, corners):
    print("\n20 % to 80 % edge times into 50 ohm: nbv dropped against tt dropped")
    print(f"{'pad':22s} {'corner':6s} {'edge':8s} {'nbv dropped ps':>15s} {'tt dropped ps':>14s} {'difference %':>13s}")
    for pad in PADS:
        for corner in corners:
            for edge in ("rising", "falling"):
                first, second = edges[(pad, corner, "nbv dropped")][edge], edges[(pad, corner, "tt dropped")][edge]
                print(f"{pad:22s} {corner:6s} {edge:8s} {first * 1e12:15.2f} {second * 1e12:14.2f} {(first - second) / second * 100:13.4f}")


if __name__ == "__main__":
    sys.exit(main())
