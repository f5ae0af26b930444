import os
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import IscorrError

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "iscorr.limits.toml"
COLUMNS = {"tt": "typ", "ss": "min", "ff": "max"}
DIODE_SECTIONS = {"tt": "dio_tt", "ss": "dio_ss", "ff": "dio_ff"}

# output stage and enable of each built pad kind
MODEL_TYPES = {
    "sg13g2_IOPadOut4mA": "Output",
    "sg13g2_IOPadOut16mA": "Output",
    "sg13g2_IOPadOut30mA": "Output",
    "sg13g2_IOPadTriOut16mA": "3-state",
    "sg13g2_IOPadInOut4mA": "I/O",
    "sg13g2_IOPadIn": "Input",
}
BUILT = ("sg13g2_IOPadOut4mA", "sg13g2_IOPadOut16mA")


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise IscorrError("PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2")
    return Path(root)


def kit_folder():
    folder = pdk_root() / "ihp-sg13g2"
    if not folder.is_dir():
        raise IscorrError(f"no ihp-sg13g2 kit under {pdk_root()}")
    return folder


def models_folder():
    return kit_folder() / "libs.tech" / "ngspice" / "models"


def osdi_files():
    files = sorted((kit_folder() / "libs.tech" / "ngspice" / "osdi").glob("*.osdi"))
    if not files:
        raise IscorrError("the kit has no OSDI files under libs.tech/ngspice/osdi")
    return files


def io_netlist():
    path = kit_folder() / "libs.ref" / "sg13g2_io" / "spice" / "sg13g2_io.spi"
    if not path.is_file():
        raise IscorrError(f"the kit's IO netlist is missing: {path}")
    return path


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    iovdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"
    hbt: str = "typ"

    @property
    def column(self):
        return COLUMNS[self.process]

    def header(self):
        """The model lines of this corner, as signoff writes them into its header."""
        folder = models_folder()
        lines = [
            f".lib {folder}/cornerMOSlv.lib mos_{self.process}",
            f".lib {folder}/cornerMOShv.lib mos_{self.process}",
            f".lib {folder}/cornerRES.lib res_{self.res}",
            f".lib {folder}/cornerCAP.lib cap_{self.cap}",
            f".lib {folder}/cornerHBT.lib hbt_{self.hbt}",
            f".lib {folder}/cornerDIO.lib {DIODE_SECTIONS[self.process]}",
            f".include {folder}/sg13g2_bondpad.lib",
            ".option seed=1",
            f".temp {self.temp:g}",
            f".param vdd={self.vdd:g}",
            f".param iovdd={self.iovdd:g}",
        ]
        return "\n".join(lines) + "\n"


def limits(path=LIMITS):
    try:
        return tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise IscorrError(f"the limits file with the corner table is missing: {path}") from None
    except tomllib.TOMLDecodeError as error:
        raise IscorrError(f"{path}: {error}") from None


def corners(path=LIMITS):
    table = limits(path)
    found = {}
    for entry in table.get("corner", []):
        try:
            corner = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["params"]["iovdd"]),
                            float(entry["temp"]), entry.get("res", "typ"), entry.get("cap", "typ"), entry.get("hbt", "typ"))
        except (KeyError, TypeError, ValueError):
            raise IscorrError(f"{path}: corner {entry.get('name', '?')} needs name, process, vdd, temp and params.iovdd") from None
        if corner.process not in COLUMNS:
            raise IscorrError(f"{path}: corner {corner.name} has process {corner.process}; iscorr knows {', '.join(COLUMNS)}")
        found[corner.name] = corner
    if not found:
        raise IscorrError(f"{path} holds no [[corner]]")
    return found


def bounds(path=LIMITS):
    """{figure: (least, greatest)} of the spec rows, None where a row sets no such bound."""
    table = limits(path)
    found = {}
    for row in table.get("spec", []):
        figure = str(row.get("figure", ""))
        if "." not in figure or ("min" not in row and "max" not in row):
            raise IscorrError(f"{path}: spec row {row.get('name', '?')} needs a figure PAD.NAME and a min or max")
        name = figure.split(".", 1)[1]
        bound = (row.get("min"), row.get("max"))
        if found.setdefault(name, bound) != bound:
            raise IscorrError(f"{path}: the spec rows of {name} disagree between pads ({found[name]} and {bound})")
    if not found:
        raise IscorrError(f"{path} holds no [[spec]] row")
    return found


def corner(name, path=LIMITS):
    table = corners(path)
    if name not in table:
        raise IscorrError(f"unknown corner {name}; the corners are {', '.join(table)}")
    return table[name]


def parse_corners(text, path=LIMITS):
    names = [word.strip() for word in text.split(",") if word.strip()]
    if not names:
        raise IscorrError(f"no corner given; the corners are {', '.join(corners(path))}")
    return [corner(name, path) for name in names]


def subcircuits(path):
    """{name: ports} of every .subckt in a SPICE file."""
    found = {}
    for match in re.finditer(r"(?im)^\.subckt\s+(\S+)\s+([^\n]*)$", Path(path).read_text()):
        found[match[1]] = match[2].split()
    return found


def pads(path=None):
    """{pad: ports} of the kit's signal pads."""
    table = subcircuits(path or io_netlist())
    return {name: ports for name, ports in table.items() if re.fullmatch(r"sg13g2_IOPad(In|Out\w*|TriOut\w*|InOut\w*)", name)}


def pad(name, path=None):
    table = pads(path)
    if name not in table:
        raise IscorrError(f"unknown pad {name}; the kit's pads are {', '.join(table)}")
    return name, table[name]


def built_pad(name, path=None):
    name, ports = pad(name, path)
    if name not in BUILT:
        raise IscorrError(f"pad {name} is not modelled yet; iscorr models {', '.join(BUILT)}")
    return name, ports


def file_name(pad_name):
    return pad_name.lower() + ".ibs"


PENDING = ROOT / "signoff" / "pending"
STATED = re.compile(r"([-+]?\d+\.\d+) (%|mV)")


def pending_text(path=PENDING):
    """The pending list as text; an OSError of the read passes on to the caller."""
    data = Path(path).read_bytes()
    try:
        return data.decode("utf-8")
    except UnicodeDecodeError as error:
        line = data[:error.start].count(b"\n") + 1
        raise IscorrError(f"the pending list {path} is not UTF-8 text: byte 0x{data[error.start]:02x} on line {line}") from None


def pending_reasons(pad, group, path=PENDING):
    """{item: reason} of the pad's rows iscorr-plan:GROUP:PAD/ITEM."""
    if not Path(path).is_file():
        return {}
    found = {}
    for line in pending_text(path).splitlines():
        match = re.match(rf"^iscorr-plan:{group}:(\w+)/(\S+)\s+(.*\S)", line)
        if match and match[1] == pad:
            found[match[2]] = match[3]
    return found


def stated_error(reason):
    """(value, unit) of the first error that a pending reason states."""
    match = STATED.search(reason)
    if not match:
        raise IscorrError(f"the pending reason '{reason}' states no error in % or mV")
    return float(match[1]), match[2]
