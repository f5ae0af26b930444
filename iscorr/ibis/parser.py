import hashlib
import math
import re
from pathlib import Path

import numpy as np

from .. import IscorrError
from .model import COLUMNS, IbisFile, Model, Pin, Ramp, Table, Waveform

VERSIONS = ("1.1", "2.1", "3.2", "4.0", "4.1", "4.2", "5.0", "5.1", "6.0", "6.1", "7.0", "7.1", "7.2")
SCALES = {"T": 12, "G": 9, "M": 6, "k": 3, "m": -3, "u": -6, "n": -9, "p": -12, "f": -15}
UNITS = ("v", "a", "f", "s", "sec", "ohm", "ohms", "h", "hz", "w", "c")
IV_ROWS = 100
WAVEFORM_ROWS = 1000
COMMENT_CHARS = "!\"#$%&'()*,:;<>?@\\^`{|}~"
RESERVED_MODELS = ("POWER", "GND", "NC")

MODEL_TYPES = (
    "Input", "Output", "I/O", "3-state", "Open_drain", "I/O_open_drain", "Open_sink", "I/O_open_sink",
    "Open_source", "I/O_open_source", "Input_ECL", "Output_ECL", "I/O_ECL", "3-state_ECL", "Terminator",
    "Series", "Series_switch", "Input_diff", "Output_diff", "I/O_diff", "3-state_diff",
)
POLARITIES = ("Non-Inverting", "Inverting")
ENABLES = ("Active-High", "Active-Low")

HEADER = ("file name", "file rev", "date", "source", "notes", "disclaimer", "copyright")
TEXTS = ("source", "notes", "disclaimer", "copyright")
COMPONENT = ("manufacturer", "package", "pin")
RANGES = {
    "temperature range": "temperature_range",
    "voltage range": "voltage_range",
    "pullup reference": "pullup_reference",
    "pulldown reference": "pulldown_reference",
    "power clamp reference": "power_clamp_reference",
    "gnd clamp reference": "gnd_clamp_reference",
}
IV_TABLES = {"pulldown": "pulldown", "pullup": "pullup", "gnd clamp": "gnd_clamp", "power clamp": "power_clamp"}
WAVEFORMS = {"rising waveform": "rising", "falling waveform": "falling"}
MODEL_KEYWORDS = ("c comp corner", "ramp", *RANGES, *IV_TABLES, *WAVEFORMS)
HANDLED = frozenset(("ibis ver", "comment char", "component", "model", "end", *HEADER, *COMPONENT, *MODEL_KEYWORDS))

MODEL_SCALARS = ("vinl", "vinh", "vmeas", "cref", "rref", "vref")
MODEL_UNSUPPORTED = ("c_comp_pullup", "c_comp_pulldown", "c_comp_power_clamp", "c_comp_gnd_clamp")
PACKAGE = {"r_pkg": "R_pkg", "l_pkg": "L_pkg", "c_pkg": "C_pkg"}
FIXTURE = {
    "r_fixture": "r_fixture", "v_fixture": "v_fixture", "v_fixture_min": "v_fixture_min",
    "v_fixture_max": "v_fixture_max", "c_fixture": "c_fixture", "l_fixture": "l_fixture",
    "r_dut": "r_dut", "l_dut": "l_dut", "c_dut": "c_dut",
}

# keywords of the IBIS specification that iscorr does not read
UNSUPPORTED = frozenset((
    "package model", "alternate package models", "end alternate package models",
    "interconnect model group", "end interconnect model group", "interconnect model set",
    "end interconnect model set", "interconnect model", "end interconnect model",
    "pin mapping", "bus label", "die supply pads", "diff pin", "repeater pin", "series pin mapping",
    "series switch groups", "node declarations", "end node declarations", "circuit call", "end circuit call",
    "begin emi component", "end emi component", "pin emi", "pin domain emi", "begin emi model", "end emi model",
    "model selector", "model spec", "receiver thresholds", "add submodel", "driver schedule",
    "external reference", "ttgnd", "ttpower", "isso pu", "isso pd", "rgnd", "rpower", "rac", "cac",
    "on", "off", "r series", "l series", "rl series", "c series", "lc series", "rc series",
    "series current", "series mosfet", "composite current", "test data", "test load",
    "rising waveform near", "falling waveform near", "rising waveform far", "falling waveform far",
    "diff rising waveform near", "diff falling waveform near", "diff rising waveform far",
    "diff falling waveform far", "submodel", "submodel spec", "gnd pulse table", "power pulse table",
    "algorithmic model", "end algorithmic model", "external model", "end external model",
    "external circuit", "end external circuit", "c comp model", "end c comp model",
    "define package model", "end package model", "oem", "description", "number of sections",
    "number of pins", "pin numbers", "merged pins", "model data", "end model data",
    "resistance matrix", "inductance matrix", "capacitance matrix", "bandwidth", "row",
    "begin board description", "end board description", "pin list", "path description",
    "reference designator map",
))

NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+))(?:[eE]([+-]?\d+))?([A-Za-z]*)")
KEYWORD = re.compile(r"\[([^\]]*)\](.*)")
ASSIGNMENT = re.compile(r"([A-Za-z][\w/]*)\s*(?:=\s*)?(.*)")


def read_number(text):
    """A float with the scaling factor applied, nan for NA, and ValueError for text that is not a number."""
    if text == "NA":
        return math.nan
    match = NUMBER.fullmatch(text)
    if not match:
        raise ValueError(text)
    mantissa, exponent, tail = match.groups()
    power = int(exponent or 0)
    if tail and tail[0] in SCALES:
        power += SCALES[tail[0]]
        tail = tail[1:]
    if tail and tail.lower() not in UNITS:
        raise ValueError(text)

    # build the decimal text so the float is rounded once, exactly as the writer's digits say
    value = float(f"{mantissa}e{power}")
    if not math.isfinite(value):
        raise ValueError(text)
    return value


def normalize(name):
    return " ".join(name.replace("_", " ").lower().split())


def spelled(content):
    return re.split(r"[\s=]", content, maxsplit=1)[0]


def parse(path, any_case=False):
    path = Path(path)
    try:
        data = path.read_bytes()
    except FileNotFoundError:
        raise IscorrError(f"{path}: no such IBIS file") from None
    except OSError as error:
        raise IscorrError(f"{path}: cannot read: {error.strerror}") from None
    ibis = _Reader(str(path), path, any_case).read(data.decode("latin-1"))
    ibis.path, ibis.sha256 = str(path), hashlib.sha256(data).hexdigest()
    return ibis


def parse_text(text, name="<text>"):
    return _Reader(name).read(text)


class _Reader:
    def __init__(self, name, path=None, any_case=False):
        self.name = name
        self.path = path
        self.any_case = any_case
        self.comment = "|"
        self.line = 0
        self.version = None
        self.seen = {}
        self.header = {}
        self.component = None
        self.manufacturer = None
        self.package = None
        self.pins = []
        self.pin_lines = {}
        self.pin_columns = 3
        self.models = {}
        self.model = None
        self.model_line = 0
        self.model_seen = set()
        self.subparameters = set()
        self.content = None
        self.closer = None
        self.block_line = 0
        self.text_name = None
        self.text_lines = []
        self.ramp = {}
        self.table = {}
        self.ended = 0
        self.shown = "the file header"

    def fail(self, message, line=None):
        raise IscorrError(f"{self.name}:{line or self.line}: {message}")

    def number(self, text, what):
        try:
            return read_number(text)
        except ValueError:
            self.fail(f"{what}: '{text}' is not an IBIS number")

    def finite(self, text, what):
        value = self.number(text, what)
        if math.isnan(value):
            self.fail(f"{what} may not be NA")
        return value

    def typ_min_max(self, fields, what):
        if len(fields) != 3:
            self.fail(f"{what} takes three values (typ min max), found {len(fields)}")
        values = dict(zip(COLUMNS, (self.number(field, what) for field in fields)))
        if math.isnan(values["typ"]):
            self.fail(f"{what}: typ may not be NA")
        return values

    def read(self, text):
        # split on newlines only, so form feeds and other separators cannot shift the line numbers
        lines = text.replace("\r\n", "\n").split("\n")
        if lines[-1] == "":
            lines.pop()
        for self.line, raw in enumerate(lines, 1):
            if not raw.isascii():
                self.fail("non-ASCII character; IBIS files are plain ASCII")
            if not raw.strip():
                if self.content == self.text_line:
                    self.text_line("")
                continue
            if raw.lstrip().startswith(self.comment):
                continue
            if self.ended:
                self.fail("nothing but comments may follow [End]")
            if raw.startswith("["):
                self.keyword(raw)
                continue
            content = raw.split(self.comment, 1)[0].strip()
            if not content:
                continue
            if self.version is None:
                self.fail("[IBIS Ver] must come first")
            if self.content is None:
                self.fail(f"unexpected line '{content}' under {self.shown}")
            if content.startswith("[") and self.content != self.text_line:
                self.fail("a keyword must start in column 1")
            self.content(content)

        if self.version is None:
            self.fail("no [IBIS Ver]", max(len(lines), 1))
        if not self.ended:
            self.fail("missing [End]", max(len(lines), 1))
        return self.finish()

    # keywords

    def keyword(self, raw):
        match = KEYWORD.match(raw)
        if not match:
            self.fail("keyword without its closing ']'")
        written, argument = match.groups()
        name = normalize(written)
        shown = f"[{written.strip()}]"
        if name == "comment char":
            argument = argument.strip()
        else:
            argument = argument.split(self.comment, 1)[0].strip()

        if self.version is None and name != "ibis ver":
            self.fail(f"[IBIS Ver] must come first, found {shown}")
        if name not in HANDLED:
            if name in UNSUPPORTED:
                self.fail(f"{shown} is an IBIS keyword that iscorr does not support yet")
            self.fail(f"unknown keyword {shown}")

        in_models = bool(self.models) or self.model is not None
        if name in HEADER and (self.component is not None or in_models):
            self.fail(f"{shown} belongs in the file header, before [Component]")
        if name in COMPONENT and (self.component is None or in_models):
            self.fail(f"{shown} must follow [Component] and come before the first [Model]")
        if name in MODEL_KEYWORDS and self.model is None:
            self.fail(f"{shown} outside a [Model]")
        if name in MODEL_KEYWORDS and name not in WAVEFORMS:
            if name in self.model_seen:
                self.fail(f"{shown} appears twice in [Model] {self.model.name}")
            self.model_seen.add(name)
        elif name not in MODEL_KEYWORDS and name not in ("model", "comment char"):
            if name == "component" and name in self.seen:
                self.fail("a second [Component] in one file is not supported yet")
            if name in self.seen:
                self.fail(f"{shown} appears twice; the first is on line {self.seen[name]}")
            self.seen[name] = self.line

        self.close_block()
        self.shown = shown
        if name in ("model", "end"):
            self.close_model()
        if name in TEXTS:
            self.keyword_text(name, argument)
        elif name in RANGES:
            setattr(self.model, RANGES[name], self.typ_min_max(argument.split(), shown))
        elif name in IV_TABLES:
            self.open_table(IV_TABLES[name], shown, IV_ROWS, argument)
        elif name in WAVEFORMS:
            self.open_table(WAVEFORMS[name], shown, WAVEFORM_ROWS, argument)
        else:
            getattr(self, "keyword_" + name.replace(" ", "_"))(argument, shown)

    def close_block(self):
        if self.closer:
            self.closer()
        self.content = None
        self.closer = None

    def keyword_ibis_ver(self, argument, shown):
        if argument not in VERSIONS:
            self.fail(f"[IBIS Ver] '{argument}' is not a released IBIS version")
        self.version = argument

    def keyword_comment_char(self, argument, shown):
        if len(argument) != 6 or argument[1:] != "_char" or argument[0] not in COMMENT_CHARS:
            self.fail(f"[Comment Char] takes a character and '_char', such as '#_char', found '{argument}'")
        self.comment = argument[0]

    def keyword_file_name(self, argument, shown):
        if not argument or len(argument.split()) != 1:
            self.fail("[File Name] takes one file name")
        if self.path is not None:
            actual = self.path.name
            if actual != actual.lower() and not self.any_case:
                self.fail(f"the file name {actual} has capitals; IBIS file names are lower case")
            if argument != actual.lower():
                self.fail(f"[File Name] {argument} does not match the file read, {actual}")
        self.header["file_name"] = argument

    def keyword_file_rev(self, argument, shown):
        if not argument:
            self.fail("[File Rev] is empty")
        self.header["file_rev"] = argument

    def keyword_date(self, argument, shown):
        self.header["date"] = argument

    def keyword_text(self, name, argument):
        self.text_name = name
        self.text_lines = [argument]
        self.content = self.text_line
        self.closer = self.close_text

    def text_line(self, content):
        self.text_lines.append(content)

    def close_text(self):
        self.header[self.text_name] = "\n".join(self.text_lines).strip("\n")

    def keyword_component(self, argument, shown):
        if not argument:
            self.fail("[Component] needs a name")
        self.component = argument

    def keyword_manufacturer(self, argument, shown):
        if not argument:
            self.fail("[Manufacturer] needs a name")
        self.manufacturer = argument

    def keyword_package(self, argument, shown):
        if argument:
            self.fail(f"[Package] takes nothing on its own line, found '{argument}'")
        self.package = {}
        self.block_line = self.line
        self.content = self.package_line
        self.closer = self.close_package

    def package_line(self, content):
        fields = content.split()
        key = PACKAGE.get(fields[0].lower())
        if key is None:
            self.fail(f"[Package] takes R_pkg, L_pkg and C_pkg, found '{fields[0]}'")
        if key in self.package:
            self.fail(f"{key} appears twice under [Package]")
        self.package[key] = self.typ_min_max(fields[1:], key)

    def close_package(self):
        for key in PACKAGE.values():
            if key not in self.package:
                self.fail(f"[Package] has no {key}", self.block_line)

    def keyword_pin(self, argument, shown):
        heading = [word.lower() for word in argument.split()]
        if heading in ([], ["signal_name", "model_name"]):
            self.pin_columns = 3
        elif heading == ["signal_name", "model_name", "r_pin", "l_pin", "c_pin"]:
            self.pin_columns = 6
        else:
            self.fail("[Pin] columns are signal_name model_name, optionally followed by R_pin L_pin C_pin")
        self.block_line = self.line
        self.content = self.pin_line
        self.closer = self.close_pins

    def pin_line(self, content):
        fields = content.split()
        if len(fields) not in (3, self.pin_columns):
            takes = "3 or 6" if self.pin_columns == 6 else "3"
            self.fail(f"[Pin] row has {len(fields)} columns; it takes {takes}")
        name, signal, model = fields[:3]
        if name in self.pin_lines:
            self.fail(f"pin {name} appears twice; the first is on line {self.pin_lines[name]}")
        if model.upper() in RESERVED_MODELS:
            model = model.upper()
        pin = Pin(name, signal, model)
        for key, field in zip(("r_pin", "l_pin", "c_pin"), fields[3:]):
            value = self.number(field, f"pin {name} {key}")
            setattr(pin, key, None if math.isnan(value) else value)
        self.pins.append(pin)
        self.pin_lines[name] = self.line

    def close_pins(self):
        if not self.pins:
            self.fail("[Pin] lists no pins", self.block_line)

    # models

    def keyword_model(self, argument, shown):
        if self.component is None:
            self.fail("[Model] before [Component]")
        if len(argument.split()) != 1:
            self.fail("[Model] takes one model name")
        if argument in self.models:
            self.fail(f"[Model] {argument} appears twice")
        self.model = Model(argument, None, None)
        self.model_line = self.line
        self.model_seen = set()
        self.subparameters = set()
        self.content = self.model_subparameter

    def model_subparameter(self, content):
        key, value = self.assignment(content, "[Model]")
        if key in self.subparameters:
            self.fail(f"{spelled(content)} appears twice in [Model] {self.model.name}")
        self.subparameters.add(key)
        if key == "model_type":
            self.model.model_type = self.choice(value, MODEL_TYPES, "Model_type")
        elif key == "polarity":
            self.model.polarity = self.choice(value, POLARITIES, "Polarity")
        elif key == "enable":
            self.model.enable = self.choice(value, ENABLES, "Enable")
        elif key == "c_comp":
            self.model.c_comp = self.typ_min_max(value.split(), "C_comp")
        elif key in MODEL_SCALARS:
            setattr(self.model, key, self.finite(value, key.capitalize()))
        elif key in MODEL_UNSUPPORTED:
            self.fail(f"the [Model] sub-parameter {spelled(content)} is not supported yet")
        else:
            self.fail(f"unknown [Model] sub-parameter '{spelled(content)}'")

    def assignment(self, content, shown):
        match = ASSIGNMENT.fullmatch(content)
        if not match:
            self.fail(f"unexpected line '{content}' under {shown}")
        return match.group(1).lower(), match.group(2).strip()

    def choice(self, value, choices, what):
        for choice in choices:
            if value.lower() == choice.lower():
                return choice
        self.fail(f"{what} '{value}' is not one of {', '.join(choices)}")

    def close_model(self):
        model = self.model
        if model is None:
            return
        if model.model_type is None:
            self.fail(f"[Model] {model.name} has no Model_type", self.model_line)
        if model.c_comp is None:
            self.fail(f"[Model] {model.name} has no C_comp", self.model_line)
        self.models[model.name] = model
        self.model = None

    def keyword_c_comp_corner(self, argument, shown):
        if argument:
            self.fail(f"[C Comp Corner] takes nothing on its own line, found '{argument}'")
        self.block_line = self.line
        self.content = self.corner_line
        self.closer = self.close_corner

    def corner_line(self, content):
        key, value = self.assignment(content, "[C Comp Corner]")
        if key in MODEL_UNSUPPORTED:
            self.fail(f"the [C Comp Corner] sub-parameter {spelled(content)} is not supported yet")
        if key != "c_comp":
            self.fail(f"[C Comp Corner] takes C_comp, found '{spelled(content)}'")
        if self.model.c_comp_corner is not None:
            self.fail("C_comp appears twice under [C Comp Corner]")
        self.model.c_comp_corner = self.typ_min_max(value.split(), "C_comp")

    def close_corner(self):
        if self.model.c_comp_corner is None:
            self.fail("[C Comp Corner] has no C_comp", self.block_line)

    def keyword_ramp(self, argument, shown):
        if argument:
            self.fail(f"[Ramp] takes nothing on its own line, found '{argument}'")
        self.block_line = self.line
        self.ramp = {}
        self.content = self.ramp_line
        self.closer = self.close_ramp

    def ramp_line(self, content):
        key, value = self.assignment(content, "[Ramp]")
        if key in self.ramp:
            self.fail(f"{spelled(content)} appears twice under [Ramp]")
        if key in ("dv/dt_r", "dv/dt_f"):
            fields = value.split()
            what = spelled(content)
            if len(fields) != 3:
                self.fail(f"{what} takes three dv/dt values (typ min max), found {len(fields)}")
            pairs = dict(zip(COLUMNS, (self.slope(field, what) for field in fields)))
            if pairs["typ"] is None:
                self.fail(f"{what}: typ may not be NA")
            self.ramp[key] = pairs
        elif key == "r_load":
            self.ramp[key] = self.finite(value, "R_load")
        else:
            self.fail(f"[Ramp] takes dV/dt_r, dV/dt_f and R_load, found '{spelled(content)}'")

    def slope(self, field, what):
        if field == "NA":
            return None
        parts = field.split("/")
        if len(parts) != 2:
            self.fail(f"{what}: '{field}' is not a dv/dt pair")
        dv = self.finite(parts[0], what)
        dt = self.finite(parts[1], what)
        if dt <= 0:
            self.fail(f"{what}: dt in '{field}' must be positive")
        return dv, dt

    def close_ramp(self):
        for key, shown in (("dv/dt_r", "dV/dt_r"), ("dv/dt_f", "dV/dt_f")):
            if key not in self.ramp:
                self.fail(f"[Ramp] has no {shown}", self.block_line)
        self.model.ramp = Ramp(self.ramp["dv/dt_r"], self.ramp["dv/dt_f"], self.ramp.get("r_load", 50.0))

    # tables

    def open_table(self, kind, shown, limit, argument):
        if argument:
            self.fail(f"{shown} takes nothing on its own line, found '{argument}'")
        self.table = {"kind": kind, "shown": shown, "limit": limit, "rows": [], "fixture": {}}
        self.block_line = self.line
        self.content = self.table_line
        self.closer = self.close_table

    def table_line(self, content):
        table = self.table
        waveform = table["kind"] in WAVEFORMS.values()
        first = spelled(content).lower()
        if waveform and first in FIXTURE:
            if table["rows"]:
                self.fail(f"{spelled(content)} after the table rows of {table['shown']}")
            key, value = self.assignment(content, table["shown"])
            if key in table["fixture"]:
                self.fail(f"{spelled(content)} appears twice under {table['shown']}")
            table["fixture"][key] = self.finite(value, spelled(content))
            return

        fields = content.split()
        heading = "time typ min max" if waveform else "voltage typ min max"
        if len(fields) != 4:
            self.fail(f"{table['shown']} row has {len(fields)} columns; it takes 4 ({heading})")
        if len(table["rows"]) == table["limit"]:
            self.fail(f"{table['shown']} has more than {table['limit']} rows")
        row = [self.number(field, f"{table['shown']} row") for field in fields]
        axis = "time" if waveform else "voltage"
        if math.isnan(row[0]):
            self.fail(f"{table['shown']}: {axis} may not be NA")
        if math.isnan(row[1]):
            self.fail(f"{table['shown']}: typ may not be NA")
        if table["rows"] and row[0] <= table["rows"][-1][0]:
            self.fail(f"{table['shown']}: {axis} {fields[0]} does not increase on the row before")
        table["rows"].append(row)

    def close_table(self):
        table = self.table
        rows = table["rows"]
        if len(rows) < 2:
            self.fail(f"{table['shown']} has {len(rows)} row(s); a table needs at least 2", self.block_line)
        columns = np.array(rows, dtype=float).T
        values = Table(*(column.copy() for column in columns))
        if table["kind"] in IV_TABLES.values():
            setattr(self.model, table["kind"], values)
            return

        fixture = table["fixture"]
        for key, shown in (("r_fixture", "R_fixture"), ("v_fixture", "V_fixture")):
            if key not in fixture:
                self.fail(f"{table['shown']} has no {shown}", self.block_line)
        getattr(self.model, table["kind"]).append(Waveform(table=values, **fixture))

    # file

    def finish(self):
        for key, shown in (
            ("file name", "[File Name]"), ("file rev", "[File Rev]"), ("component", "[Component]"),
            ("manufacturer", "[Manufacturer]"), ("package", "[Package]"), ("pin", "[Pin]"),
        ):
            if key not in self.seen:
                self.fail(f"no {shown} in the file", self.ended)
        for pin in self.pins:
            if pin.model not in RESERVED_MODELS and pin.model not in self.models:
                self.fail(f"pin {pin.name} names model {pin.model}, which has no [Model]", self.pin_lines[pin.name])

        header = self.header
        return IbisFile(
            ibis_ver=self.version,
            file_name=header["file_name"],
            component=self.component,
            manufacturer=self.manufacturer,
            models=self.models,
            pins=self.pins,
            package=self.package,
            file_rev=header.get("file_rev", ""),
            date=header.get("date", ""),
            source=header.get("source", ""),
            notes=header.get("notes", ""),
            disclaimer=header.get("disclaimer", ""),
            copyright=header.get("copyright", ""),
        )

    def keyword_end(self, argument, shown):
        if argument:
            self.fail(f"[End] takes nothing, found '{argument}'")
        self.ended = self.line

