import math
import textwrap
from pathlib import Path

import numpy as np

from .. import IscorrError
from .model import COLUMNS
from .parser import ENABLES, IV_ROWS, MODEL_TYPES, POLARITIES, RESERVED_MODELS, WAVEFORM_ROWS

VERSION = "7.0"
SUFFIXES = {12: "T", 9: "G", 6: "M", 3: "k", 0: "", -3: "m", -6: "u", -9: "n", -12: "p", -15: "f"}
LINE = 120
LABEL = 20
FIELD = 14
SLOPE = 26


def format_number(value):
    """Six significant digits with an IBIS scaling factor, such as 216.000f or -1.25000M, and NA for nan or None."""
    if value is None or math.isnan(value):
        return "NA"
    if math.isinf(value):
        raise IscorrError(f"cannot write the infinite value {value} into an IBIS file")
    if value == 0:
        return "0.00000"

    # round first and take the exponent afterwards, so 999.9996 becomes 1.00000k and not 1000.00
    mantissa, exponent = f"{value:.5e}".split("e")
    exponent = int(exponent)
    if not -15 <= exponent < 15:
        return f"{value:.5e}"
    sign = "-" if mantissa.startswith("-") else ""
    digits = mantissa.lstrip("-").replace(".", "")
    shift = exponent % 3
    return f"{sign}{digits[:shift + 1]}.{digits[shift + 1:]}{SUFFIXES[exponent - shift]}"


def rounded(value):
    """The value exactly as the parser reads it back from format_number."""
    return float(f"{value:.5e}")


def render(ibis):
    return _Writer(ibis, ibis.file_name).render()


def write(ibis, path):
    path = Path(path)
    if path.name != path.name.lower():
        raise IscorrError(f"{path}: IBIS file names are lower case")
    text = _Writer(ibis, path.name).render()
    try:
        path.write_text(text, encoding="ascii")
    except OSError as error:
        raise IscorrError(f"{path}: cannot write: {error.strerror}") from None
    return path


class _Writer:
    def __init__(self, ibis, file_name):
        self.ibis = ibis
        self.file_name = file_name
        self.lines = []
        self.where = ""

    def fail(self, message):
        raise IscorrError(f"{self.file_name}: {self.where}{message}")

    def add(self, *lines):
        self.lines.extend(lines)

    def keyword(self, name, value=""):
        self.add(f"{'[' + name + ']':<{LABEL}}{value}".rstrip())

    def fields(self, label, values):
        self.add(f"{label:<{LABEL}}" + "".join(f"{value:>{FIELD}}" for value in values))

    def heading(self, *names, width=FIELD):
        self.add("|" + f"{names[0]:>{LABEL - 1}}" + "".join(f"{name:>{width}}" for name in names[1:]))

    def render(self):
        ibis = self.ibis
        if not self.file_name or self.file_name != self.file_name.lower() or len(self.file_name.split()) != 1:
            self.fail("[File Name] must be one lower-case file name")
        self.header()
        self.component()
        for name, model in ibis.models.items():
            self.where = f"[Model] {name}: "
            self.model(name, model)
        self.where = ""
        self.add("|", "[End]")

        for number, line in enumerate(self.lines, 1):
            if len(line) > LINE:
                self.fail(f"line {number} is {len(line)} characters long; IBIS allows {LINE}: {line[:40]}...")
            if not line.isascii():
                self.fail(f"line {number} holds a non-ASCII character: {line[:40]}")
        return "\n".join(self.lines) + "\n"

    # header and component

    def header(self):
        ibis = self.ibis
        self.keyword("IBIS Ver", VERSION)
        self.keyword("File Name", self.file_name)
        self.keyword("File Rev", self.single(ibis.file_rev, "File Rev", required=True))
        if ibis.date:
            self.keyword("Date", self.single(ibis.date, "Date"))
        for name, text in (
            ("Source", ibis.source), ("Notes", ibis.notes),
            ("Disclaimer", ibis.disclaimer), ("Copyright", ibis.copyright),
        ):
            if text:
                self.text(name, text)

    def single(self, value, name, required=False):
        value = (value or "").strip()
        if required and not value:
            self.fail(f"[{name}] is required")
        if "\n" in value or "|" in value:
            self.fail(f"[{name}] must be one line without '|'")
        return value

    def text(self, name, text):
        if "|" in text:
            self.fail(f"[{name}] may not hold '|', which starts a comment")
        lines = []
        for paragraph in text.strip("\n").split("\n"):
            lines.extend(textwrap.wrap(paragraph, LINE - LABEL) or [""])
        self.keyword(name, lines[0])
        self.add(*(f"{'':<{LABEL}}{line}".rstrip() for line in lines[1:]))

    def component(self):
        ibis = self.ibis
        self.add("|")
        self.keyword("Component", self.single(ibis.component, "Component", required=True))
        self.keyword("Manufacturer", self.single(ibis.manufacturer, "Manufacturer", required=True))

        if not ibis.package:
            self.fail("[Package] is required")
        self.keyword("Package")
        self.heading("variable", "typ", "min", "max")
        for key in ("R_pkg", "L_pkg", "C_pkg"):
            if key not in ibis.package:
                self.fail(f"[Package] has no {key}")
            self.fields(key, self.typ_min_max(ibis.package[key], key))

        if not ibis.pins:
            self.fail("[Pin] lists no pins")
        self.add("|")
        parasitics = any(value is not None for pin in ibis.pins for value in (pin.r_pin, pin.l_pin, pin.c_pin))
        names = ["signal_name", "model_name"] + (["R_pin", "L_pin", "C_pin"] if parasitics else [])
        rows = []
        for pin in ibis.pins:
            if pin.model not in RESERVED_MODELS and pin.model not in ibis.models:
                self.fail(f"pin {pin.name} names model {pin.model}, which is not in the file")
            row = [pin.name, pin.signal, pin.model]
            if parasitics:
                row += [format_number(value) for value in (pin.r_pin, pin.l_pin, pin.c_pin)]
            if any(not word or len(word.split()) != 1 or "|" in word for word in row[:3]):
                self.fail(f"pin {pin.name!r}: pin, signal and model names are single words")
            rows.append(row)
        width = max(len("[Pin]"), *(len(row[0]) for row in rows)) + 2
        signal = max(len("signal_name"), *(len(row[1]) for row in rows)) + 2
        model = max(len("model_name"), *(len(row[2]) for row in rows)) + 2
        self.add(f"{'[Pin]':<{width}}{names[0]:<{signal}}{names[1]:<{model}}" + "".join(
            f"{name:>{FIELD}}" for name in names[2:]).rstrip())
        for row in rows:
            self.add(f"{row[0]:<{width}}{row[1]:<{signal}}{row[2]:<{model}}" + "".join(
                f"{value:>{FIELD}}" for value in row[3:]).rstrip())

    # models

    def model(self, name, model):
        if not name or len(name.split()) != 1 or name != model.name:
            self.fail("model names are single words and match their key in the models")
        if model.model_type not in MODEL_TYPES:
            self.fail(f"Model_type '{model.model_type}' is not one of {', '.join(MODEL_TYPES)}")
        if not model.c_comp:
            self.fail("C_comp is required")

        self.add("|")
        self.keyword("Model", name)
        self.add(f"{'Model_type':<{LABEL}}{model.model_type}")
        if model.polarity is not None:
            self.add(f"{'Polarity':<{LABEL}}{self.choice(model.polarity, POLARITIES, 'Polarity')}")
        if model.enable is not None:
            self.add(f"{'Enable':<{LABEL}}{self.choice(model.enable, ENABLES, 'Enable')}")
        self.heading("variable", "typ", "min", "max")
        self.fields("C_comp", self.ordered(model.c_comp))
        for key, label in (("vinl", "Vinl"), ("vinh", "Vinh"), ("vmeas", "Vmeas"),
                           ("cref", "Cref"), ("rref", "Rref"), ("vref", "Vref")):
            value = getattr(model, key)
            if value is not None:
                self.add(f"{label} = {self.finite(value, label)}")

        if model.c_comp_corner:
            self.keyword("C Comp Corner")
            self.fields("C_comp", self.typ_min_max(model.c_comp_corner, "[C Comp Corner] C_comp"))
        for key, keyword in (
            ("temperature_range", "Temperature Range"), ("voltage_range", "Voltage Range"),
            ("pullup_reference", "Pullup Reference"), ("pulldown_reference", "Pulldown Reference"),
            ("power_clamp_reference", "POWER Clamp Reference"), ("gnd_clamp_reference", "GND Clamp Reference"),
        ):
            values = getattr(model, key)
            if values:
                self.add(f"{'[' + keyword + ']':<{LABEL + 4}}" + "".join(
                    f"{value:>{FIELD}}" for value in self.typ_min_max(values, f"[{keyword}]")))

        for key, keyword in (("pulldown", "Pulldown"), ("pullup", "Pullup"),
                             ("gnd_clamp", "GND Clamp"), ("power_clamp", "POWER Clamp")):
            table = getattr(model, key)
            if table is not None:
                self.keyword(keyword)
                self.table(table, keyword, IV_ROWS, ("voltage", "I(typ)", "I(min)", "I(max)"))

        if model.ramp is not None:
            self.ramp(model.ramp)
        for keyword, waveforms in (("Rising Waveform", model.rising), ("Falling Waveform", model.falling)):
            for waveform in waveforms:
                self.waveform(keyword, waveform)

    def choice(self, value, choices, what):
        if value not in choices:
            self.fail(f"{what} '{value}' is not one of {', '.join(choices)}")
        return value

    def finite(self, value, what):
        if value is None or not math.isfinite(value):
            self.fail(f"{what} must be a finite number")
        return format_number(value)

    def typ_min_max(self, values, what):
        if values.get("typ") is None or math.isnan(values["typ"]):
            self.fail(f"{what}: typ may not be NA")
        return [format_number(values.get(column)) for column in COLUMNS]

    def ordered(self, values):
        self.typ_min_max(values, "C_comp")

        # the bounds take typ in too, so typ never falls outside min and max when corners disagree
        known = [values[column] for column in COLUMNS
                 if values.get(column) is not None and not math.isnan(values[column])]
        if len(known) == 1:
            return [format_number(values["typ"]), "NA", "NA"]
        return [format_number(values["typ"]), format_number(min(known)), format_number(max(known))]

    def ramp(self, ramp):
        self.keyword("Ramp")
        self.heading("variable", "typ", "min", "max", width=SLOPE)
        for label, pairs in (("dV/dt_r", ramp.rising), ("dV/dt_f", ramp.falling)):
            fields = []
            for column in COLUMNS:
                pair = pairs.get(column)
                if pair is None or any(value is None or math.isnan(value) for value in pair):
                    if column == "typ":
                        self.fail(f"[Ramp] {label}: typ may not be NA")
                    fields.append("NA")
                    continue
                dv, dt = pair
                if not rounded(dt) > 0:
                    self.fail(f"[Ramp] {label}: dt must be positive")
                fields.append(f"{self.finite(dv, label)}/{self.finite(dt, label)}")
            self.add(f"{label:<{LABEL}}" + "".join(f"{field:>{SLOPE}}" for field in fields))
        self.add(f"R_load = {self.finite(ramp.r_load, 'R_load')}")

    def waveform(self, keyword, waveform):
        self.keyword(keyword)
        self.add(f"R_fixture = {self.finite(waveform.r_fixture, 'R_fixture')}")
        self.add(f"V_fixture = {self.finite(waveform.v_fixture, 'V_fixture')}")
        self.add(f"V_fixture_min = {self.finite(waveform.fixture_voltage('min'), 'V_fixture_min')}")
        self.add(f"V_fixture_max = {self.finite(waveform.fixture_voltage('max'), 'V_fixture_max')}")
        for key, label in (("c_fixture", "C_fixture"), ("l_fixture", "L_fixture"),
                           ("r_dut", "R_dut"), ("l_dut", "L_dut"), ("c_dut", "C_dut")):
            value = getattr(waveform, key)
            if value:
                self.add(f"{label} = {self.finite(value, label)}")
        self.table(waveform.table, keyword, WAVEFORM_ROWS, ("time", "V(typ)", "V(min)", "V(max)"))

    def table(self, table, keyword, limit, names):
        columns = [np.asarray(table.column(name), dtype=float) for name in ("x", *COLUMNS)]
        rows = len(columns[0])
        if any(len(column) != rows for column in columns):
            self.fail(f"[{keyword}] columns differ in length")
        if rows < 2:
            self.fail(f"[{keyword}] has {rows} row(s); a table needs at least 2")
        if rows > limit:
            self.fail(f"[{keyword}] has {rows} rows; IBIS allows at most {limit}")
        if not np.isfinite(columns[0]).all():
            self.fail(f"[{keyword}] has NA in its {names[0]} column")
        if not np.all(np.diff([rounded(value) for value in columns[0]]) > 0):
            self.fail(f"[{keyword}] {names[0]} does not increase at six significant digits")
        if not np.isfinite(columns[1]).all():
            self.fail(f"[{keyword}] has NA in its typ column")
        for name, column in zip(COLUMNS[1:], columns[2:]):
            if np.isfinite(column).any() and not (math.isfinite(column[0]) and math.isfinite(column[-1])):
                self.fail(f"[{keyword}] has NA in the first or last row of its {name} column")

        self.heading(*names)
        for row in zip(*columns):
            values = "".join(f"{format_number(value):>{FIELD}}" for value in row[1:])
            self.add(f"{format_number(row[0]):>{LABEL}}{values}")
