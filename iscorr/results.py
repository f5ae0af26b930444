import hashlib
import json
from pathlib import Path

from . import IscorrError, check, kit, netlist, spice


def _point_record(point):
    return {"network": point.network, "half": point.half, "step": point.step, "moved": point.moved, "ill_posed": point.ill_posed,
            "errors": point.errors, "failure": point.failure, "tries": point.tries,
            "transistor": None if point.transistor is None else point.transistor.__dict__,
            "model": None if point.model is None else point.model.__dict__}


def file_digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def method_digest(root, corner, cells=None, header=None, networks=None, bounds=None):
    """sha256 of what sets the deck texts and analyses of a check at the corner and of the bounds that judge its
    figures, with the signoff header and cells file where a setting gives them, and the spec rows' bounds by default."""
    cells = Path(cells) if cells else netlist.path(root)
    if not cells.is_file():
        raise IscorrError(f"the working netlist {cells} is missing, so the method of a check has no digest")

    # Read the code, decks and networks where the running package reads them, and the netlist from the working folder,
    # as check_job does: the two are apart where iscorr runs from another folder than its own root.
    project = kit.ROOT.resolve()
    cases = project / "tests" / "cases"
    gate = [Path(path).resolve() for path in networks] if networks else sorted(cases.glob("*.cir"))
    files = [*sorted((project / "iscorr").rglob("*.py")), *sorted(path for path in (project / "decks").rglob("*") if path.is_file()),
             *gate, *sorted((cases / "terminations").glob("*.cir"))]

    # name files by their place in the project, so that a copy of it in another folder has the same digest
    parts = [(path.relative_to(project).as_posix() if path.is_relative_to(project) else path.name, path.read_bytes())
             for path in files]
    parts.append(("cells", spice.expand(cells).encode()))

    # the C_comp pairing by rank runs the other corners too
    corners = kit.corners()
    if corner not in corners:
        raise IscorrError(f"unknown corner {corner}, so the method of a check has no digest")
    for each in corners.values():
        text = header if header and each.name == corner else each.header()
        parts.append((f"header {each.name}", spice.expand_deck(text).encode()))
    parts.append(("ngspice", spice.library_path().read_bytes()))
    parts += [(f"osdi {path.name}", path.read_bytes()) for path in kit.osdi_files()]

    # the stored verdicts and study misses were judged under these
    parts.append(("bounds", json.dumps(sorted((kit.bounds() if bounds is None else bounds).items())).encode()))

    digest = hashlib.sha256()
    for name, data in parts:
        for each in (name.encode(), data):
            digest.update(len(each).to_bytes(8, "little") + each)
    return digest.hexdigest()


def stamp(source, parsed, root, corner, bounds, given=None, networks=None):
    """The file and method digests of a check at the corner, taken before its jobs start; parsed is the sha256 of the
    bytes that the parser read and given the (header, cells) of a signoff setting."""
    header, cells = given or (None, None)
    return {"file": str(source), "file_sha256": parsed, "method_sha256": method_digest(root, corner, cells, header, networks, bounds)}


def store(result, stamped, bounds, needed, root="."):
    """build/results/PAD/CORNER/PART.json of each part that was run, under the digests that stamp took."""
    folder = Path(root) / "build" / "results" / result["pad"] / result["corner"]
    folder.mkdir(parents=True, exist_ok=True)
    heading = {key: result[key] for key in ("pad", "corner", "column", "pairing", "method")} | stamped
    parts = {}
    if "iv" in result:
        parts["tables"] = heading | {"iv": result["iv"], "ccomp": result["ccomp"]}
    if "points" in result:
        parts["playback"] = heading | {"points": result["points"]}
    for name in ("tables", "playback"):
        if name in parts:
            state, reasons = check.verdict(parts[name], bounds, needed)
            parts[name] |= {"figures": check.figures(parts[name]), "verdict": {"state": state, "reasons": reasons}}
    if "playback" in parts:
        parts["playback"] |= {"worst": {name: list(case) for name, case in check.worst_cases(result).items()},
                              "points": [_point_record(point) for point in result["points"]]}
    if "study" in result:
        parts["study"] = heading | {"study": [_point_record(point) for point in result["study"]],
                                    "study_misses": [list(miss) for miss in check.study_misses(result, bounds)]}
    for name, data in parts.items():
        (folder / f"{name}.json").write_text(json.dumps(data, indent=1, default=float) + "\n")
