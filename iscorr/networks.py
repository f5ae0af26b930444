import re
from pathlib import Path

from . import IscorrError, kit, playback

NETWORK = re.compile(r"(?im)^\.subckt\s+network\s+pad\s+probe\s*$")


def read_network(path):
    path = Path(path)
    if not path.is_file():
        raise IscorrError(f"the network file {path} does not exist")
    text = path.read_text()
    if not NETWORK.search(text):
        raise IscorrError(f"the network file {path} has no subcircuit 'network pad probe'")
    return text


GROUND = ("0", "gnd")


def _elements(text):
    """(name, nodes, parameters) of each element line of the network subcircuit, continuation lines joined."""
    body = re.search(r"(?ims)^\.subckt\s+network\s+pad\s+probe\s*$(.*?)^\.ends\b", text)
    if not body:
        raise IscorrError("no '.ends' closes the subcircuit 'network pad probe'")
    lines = []
    for line in body[1].splitlines():
        line = line.split(";", 1)[0].split("$ ", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    found = []
    for line in lines:
        words = line.replace(" = ", "=").split()
        if words[0].startswith("."):
            found.append((words[0], [], {}))
            continue
        nodes = [word.lower() for word in words[1:] if "=" not in word]
        parameters = {key.lower(): value for key, value in (word.split("=", 1) for word in words[1:] if "=" in word)}
        found.append((words[0].lower(), nodes, parameters))
    return found


def network_form(text):
    """(series ohm, Zo ohm, Td s, probe F), or a refusal that names the element outside the form."""
    resistors, lines, capacitors = [], [], []
    elements = _elements(text)
    for name, nodes, _ in elements:
        if name[0] == "r" and len(nodes) >= 3 and "probe" in nodes[:2]:
            raise IscorrError(f"{name} is a DC path at the far end")
    for name, nodes, parameters in elements:
        if name[0] == "r" and len(nodes) >= 3:
            resistors.append((name, nodes[:2], nodes[2]))
        elif name[0] == "t" and len(nodes) == 4:
            lines.append((name, nodes, parameters))
        elif name[0] == "c" and len(nodes) >= 3:
            capacitors.append((name, nodes[:2], nodes[2]))
        else:
            raise IscorrError(f"{name} is no element of the form (series resistor, lossless line, probe capacitance)")
    if len(lines) != 1:
        raise IscorrError(f"the form has one lossless line, this network has {len(lines)}")
    name, (near, near_return, far, far_return), parameters = lines[0]
    if far != "probe" or near_return not in GROUND or far_return not in GROUND:
        raise IscorrError(f"{name} must run from the series resistor or pad to probe, with both returns at ground")
    if "z0" not in parameters or "td" not in parameters:
        raise IscorrError(f"{name} needs z0 and td")
    series = 0.0
    if near == "pad":
        if resistors:
            raise IscorrError(f"{resistors[0][0]} is outside the form: the line starts at pad")
    else:
        if len(resistors) != 1 or sorted(resistors[0][1]) != sorted(["pad", near]):
            raise IscorrError(f"the form has one series resistor from pad to {near}, this network has "
                              f"{', '.join(resistor[0] for resistor in resistors) or 'none'}")
        series = playback._number(resistors[0][2])
    if len(capacitors) != 1 or sorted(capacitors[0][1]) not in (["0", "probe"], ["gnd", "probe"]):
        raise IscorrError(f"the form has one capacitance from probe to ground, this network has "
                          f"{', '.join(capacitor[0] for capacitor in capacitors) or 'none'}")
    return series, playback._number(parameters["z0"]), playback._number(parameters["td"]), playback._number(capacitors[0][2])


def _distinct(paths):
    stems = [path.stem for path in paths]
    if len(set(stems)) != len(stems):
        raise IscorrError(f"two network files share a name: {', '.join(sorted({stem for stem in stems if stems.count(stem) > 1}))}")
    return paths


def networks(given=None, folder=None):
    """The networks of a check: the given files in any form, or else the gate's list, where every file must have
    the specification's form."""
    if given:
        paths = [Path(path) for path in given]
        for path in paths:
            read_network(path)
        return _distinct(paths)
    folder = Path(folder) if folder else kit.ROOT / "tests" / "cases"
    paths = sorted(folder.glob("*.cir"))
    if not paths:
        raise IscorrError(f"no network file: give --net or add one to {folder}/")
    for path in paths:
        try:
            network_form(read_network(path))
        except IscorrError as error:
            raise IscorrError(f"{path} is not of the specification's network form, so it cannot be a check point of the gate: "
                              f"{error}; a network with a DC path at the far end belongs in {folder / 'terminations'}/") from None
    return _distinct(paths)


def study_networks(folder=None):
    """The termination study: networks with a DC path at the far end, run after the gate and never gated."""
    folder = Path(folder) if folder else kit.ROOT / "tests" / "cases" / "terminations"
    paths = sorted(folder.glob("*.cir"))
    if not paths:
        raise IscorrError(f"the termination study has no network in {folder}/")
    for path in paths:
        text = read_network(path)
        try:
            network_form(text)
        except IscorrError:
            continue
        raise IscorrError(f"{path} has the specification's network form, so it belongs to the gate in {folder.parent}/")
    return _distinct(paths)
