import hashlib
import os
import re
import tempfile
from pathlib import Path

from . import IscorrError, kit

FOLDER = Path("build") / "netlist"
NAME = "sg13g2_io.spi"
STAMP = "sg13g2_io.stamp"
PREFIX = "iscorr_"
DIODES = ("dantenna", "dpantenna")
OUTPUT_STAGE = re.compile(r"sg13g2_(Clamp_[NP]\w+|DCNDiode|DCPDiode)$")


def off_name(pad):
    return f"{pad}_off"


def diode_models(drop="nbv"):
    """The kit's antenna diode subcircuits and models under the iscorr_ prefix, without the parameter drop."""
    text = (kit.models_folder() / "diodes.lib").read_text()
    blocks = []
    for name in DIODES:
        body = re.search(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends\s+{name}\b", text)
        if not body:
            raise IscorrError(f"the kit's diodes.lib has no subcircuit {name}")
        blocks.append(body[0])
    used = {model.lower() for block in blocks for model in re.findall(r"(?im)^d\w*\s+\S+\s+\S+\s+(\w+)", block)}
    models = []
    for match in re.finditer(r"(?im)^\.model\s+(\w+)\s+d\s*\((.*)\)\s*$", text):
        if match[1].lower() in used:
            # Drop nbv by default. The kit pairs a transit time of 0.7 us with a soft breakdown, and ngspice-45 then
            # stops every pad transient with 'Timestep too small' once a driver gate nears 0 V. The DC clamp current
            # and the junction charge stay as they were.
            parameters = re.sub(rf"(?i)\b{drop}\s*=\s*[-+\d.eE]+", "", match[2])
            models.append(f".model {PREFIX}{match[1]} D ({' '.join(parameters.split())})")
    if len(models) != len(used):
        raise IscorrError(f"the kit's diodes.lib defines {len(models)} of the {len(used)} antenna diode models")
    renamed = [re.sub(r"(?im)^(d\w*\s+\S+\s+\S+\s+)(\w+)", rf"\1{PREFIX}\2", block) for block in blocks]
    renamed = [re.sub(rf"(?i)\b({'|'.join(DIODES)})\b", rf"{PREFIX}\1", block) for block in renamed]
    return "\n".join(renamed + models) + "\n"


def driver_off(pad, source):
    """Subcircuit PAD_off, the output stage of an output-only pad with its gates tied off."""
    body = re.search(rf"(?ims)^\.subckt\s+{pad}\s+([^\n]*)\n(.*?)^\.ends", source)
    if not body:
        raise IscorrError(f"the kit netlist has no subcircuit {pad}")
    ports = body[1].split()
    lines = []
    for line in body[2].splitlines():
        words = line.split()
        if not words or not OUTPUT_STAGE.match(words[-1]):
            continue
        if "Clamp_N" in words[-1]:
            words[-2] = "iovss"
        elif "Clamp_P" in words[-1]:
            words[-2] = "iovdd"
        lines.append(" ".join(words))
    if sum("Clamp_" in line for line in lines) != 2:
        raise IscorrError(f"{pad}: expected one N and one P output clamp, found {len(lines)} output-stage lines")
    kept = [port for port in ports if port in ("vss", "vdd", "iovss", "iovdd", "pad")]
    return "\n".join([f".subckt {off_name(pad)} {' '.join(kept)}", *lines, f".ends {off_name(pad)}"]) + "\n"


def sources():
    """The files whose content decides the working netlist."""
    return [kit.io_netlist(), kit.models_folder() / "diodes.lib", Path(__file__)]


def fingerprint():
    digest = hashlib.sha256()
    for path in sources():
        # name the generator without its folder, so that a planted fault's copy of the project reads the same stamp
        name = path.name if path == Path(__file__) else str(path)
        digest.update(name.encode() + b"\0" + path.read_bytes())
    return digest.hexdigest()


def render(drop="nbv"):
    source = kit.io_netlist().read_text()
    renamed = re.sub(rf"(?i)(?<![\w.])({'|'.join(DIODES)})(?![\w.])", rf"{PREFIX}\1", source)
    parts = [f"* Working copy of the kit's sg13g2_io netlist, written by iscorr.netlist from {kit.io_netlist()}",
             f"* The antenna diodes carry the prefix {PREFIX} and their models drop {drop}.", renamed,
             "* antenna diodes", diode_models(drop), "* driver-off variants"]
    for pad, ports in kit.pads().items():
        if "c2p" in ports and "c2p_en" not in ports:
            parts.append(driver_off(pad, source))
    return "\n".join(parts)


def path(root=Path(".")):
    return Path(root) / FOLDER / NAME


def ensure(root=Path(".")):
    target, stamp = path(root), Path(root) / FOLDER / STAMP
    wanted = fingerprint()
    if target.is_file() and stamp.is_file() and stamp.read_text().strip() == wanted:
        return target
    target.parent.mkdir(parents=True, exist_ok=True)
    # each writer takes a temporary file of its own, since CI extracts two pads at once into one working folder
    for place, text in ((target, render()), (stamp, wanted + "\n")):
        handle, temporary = tempfile.mkstemp(dir=place.parent, suffix=".tmp")
        with os.fdopen(handle, "w") as stream:
            stream.write(text)
        os.chmod(temporary, 0o644)
        Path(temporary).replace(place)
    return target


def require(root=Path("."), given=None):
    """The working netlist for a check, which never writes it."""
    target = Path(given) if given else path(root)
    if not target.is_file():
        raise IscorrError(f"the working netlist {target} is missing; run iscorr extract first")
    stamp = Path(root) / FOLDER / STAMP
    if not given:
        if not stamp.is_file():
            raise IscorrError(f"the working netlist {target} has no stamp {stamp}; run iscorr extract again")

        # compare the kit and generator only, not the netlist itself, so that a planted netlist fault survives into
        # the check
        if stamp.read_text().strip() != fingerprint():
            raise IscorrError(f"the working netlist {target} was made from another kit or generator; run iscorr extract again")
    return target


def fixture(pad, ports, state):
    """(subcircuit, its node list, control sources) of a pad with its driver low, high or off."""
    if state not in ("low", "high", "off"):
        raise IscorrError(f"unknown driver state {state}")
    enable = "c2p_en" in ports
    if state == "off" and not enable:
        kept = [port for port in ports if port in ("vss", "vdd", "iovss", "iovdd", "pad")]
        return off_name(pad), " ".join(kept), ""
    controls = []
    if "c2p" in ports:
        controls.append("vc2p c2p 0 {vdd}" if state == "high" else "vc2p c2p 0 0")
    if enable:
        controls.append("vc2p_en c2p_en 0 0" if state == "off" else "vc2p_en c2p_en 0 {vdd}")
    return pad, " ".join(ports), "\n".join(controls)
