import math
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from iscorr import IscorrError
from iscorr.ibis import IbisFile, Model, Pin, Ramp, Table, Waveform
from iscorr.ibis.parser import parse, parse_text, read_number
from iscorr.ibis.writer import format_number, render, rounded, write

CASES = Path(__file__).parent / "cases" / "ibis"


def marked_line(path):
    """Line number of the '| refused' comment that marks where a case must be refused."""
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if "| refused" in line:
            return number
    raise AssertionError(f"{path.name} has no '| refused' marker")


def iv_table(rows=12, scale=30e-3):
    voltage = np.linspace(-3.3, 3.3, rows)
    return Table(voltage, scale * voltage, 0.8 * scale * voltage, 1.2 * scale * voltage)


def waveform_table(start, stop, rows=40):
    time = np.linspace(0.0, 2e-9, rows)
    swing = (stop - start) * (1 - np.exp(-time / 0.3e-9))
    return Table(time, start + swing, start + 0.9 * swing, start + 1.1 * swing)


def pad_file():
    pulldown = iv_table()
    pulldown.min[5] = np.nan
    model = Model(
        name="sg13g2_IOPadOut4mA",
        model_type="Output",
        c_comp={"typ": 216e-15, "min": 231.5e-15, "max": 203.25e-15},
        c_comp_corner={"typ": 216e-15, "min": 231.5e-15, "max": 203.25e-15},
        voltage_range={"typ": 3.3, "min": 3.0, "max": 3.6},
        temperature_range={"typ": 27.0, "min": 125.0, "max": -40.0},
        pulldown=pulldown,
        pullup=iv_table(scale=-25e-3),
        gnd_clamp=iv_table(rows=30, scale=1e-3),
        power_clamp=iv_table(rows=100, scale=-1e-3),
        ramp=Ramp(
            rising={"typ": (1.98, 0.35e-9), "min": (1.8, 0.5e-9), "max": None},
            falling={"typ": (1.98, 0.3e-9), "min": None, "max": (2.16, 0.2e-9)},
            r_load=50.0,
        ),
        rising=[
            Waveform(50.0, 0.0, waveform_table(0.0, 3.3), 0.0, 0.0),
            Waveform(50.0, 3.3, waveform_table(0.0, 3.3, rows=1000), 3.0, 3.6, c_fixture=1e-12),
        ],
        falling=[
            Waveform(50.0, 0.0, waveform_table(3.3, 0.0), 0.0, 0.0),
            Waveform(50.0, 3.3, waveform_table(3.3, 0.0), 3.0, 3.6, l_fixture=2e-9, r_dut=0.5),
        ],
        vinl=0.8,
        vmeas=1.65,
        polarity="Non-Inverting",
    )
    return IbisFile(
        ibis_ver="7.0",
        file_name="sg13g2_iopadout4ma.ibs",
        component="sg13g2_io",
        manufacturer="IHP",
        models={model.name: model},
        pins=[Pin("1", "pad", model.name, r_pin=0.05), Pin("2", "iovdd", "POWER"), Pin("3", "iovss", "GND")],
        package={
            "R_pkg": {"typ": 0.2, "min": 0.15, "max": math.nan},
            "L_pkg": {"typ": 1e-9, "min": math.nan, "max": 2e-9},
            "C_pkg": {"typ": 0.5e-12, "min": math.nan, "max": math.nan},
        },
        file_rev="0.3",
        date="unreleased",
        source="ngspice transient and DC runs of the sg13g2_io netlist",
        notes="First line of the notes.\n\nA line after a blank line.",
    )


def assert_read_back(parsed, written):
    expected = np.array([rounded(value) if np.isfinite(value) else np.nan for value in written])
    np.testing.assert_array_equal(parsed, expected)


def assert_table(parsed, written):
    for name in ("x", "typ", "min", "max"):
        assert_read_back(parsed.column(name), written.column(name))


# round trip

def test_round_trip(tmp_path):
    ibis = pad_file()
    path = write(ibis, tmp_path / "sg13g2_iopadout4ma.ibs")
    parsed = parse(path)

    assert parsed.ibis_ver == "7.0"
    assert parsed.file_name == "sg13g2_iopadout4ma.ibs"
    assert parsed.path == str(path)
    assert (parsed.component, parsed.manufacturer, parsed.file_rev) == ("sg13g2_io", "IHP", "0.3")
    assert parsed.notes == ibis.notes
    assert [(pin.name, pin.signal, pin.model, pin.r_pin) for pin in parsed.pins] == [
        ("1", "pad", "sg13g2_IOPadOut4mA", 0.05), ("2", "iovdd", "POWER", None), ("3", "iovss", "GND", None)]
    assert parsed.package["L_pkg"]["max"] == 2e-9
    assert math.isnan(parsed.package["C_pkg"]["min"])

    model = parsed.models["sg13g2_IOPadOut4mA"]
    source = ibis.models["sg13g2_IOPadOut4mA"]
    assert model.model_type == "Output"
    assert model.polarity == "Non-Inverting"
    assert (model.vinl, model.vmeas) == (0.8, 1.65)
    assert model.voltage_range == source.voltage_range
    assert model.temperature_range == source.temperature_range
    for name in ("pulldown", "pullup", "gnd_clamp", "power_clamp"):
        assert_table(getattr(model, name), getattr(source, name))
    assert model.ramp == source.ramp

    assert len(model.rising) == len(model.falling) == 2
    for parsed_waveforms, written_waveforms in ((model.rising, source.rising), (model.falling, source.falling)):
        for parsed_waveform, written_waveform in zip(parsed_waveforms, written_waveforms):
            assert_table(parsed_waveform.table, written_waveform.table)
            for key in ("r_fixture", "v_fixture", "v_fixture_min", "v_fixture_max",
                        "c_fixture", "l_fixture", "r_dut", "l_dut", "c_dut"):
                assert getattr(parsed_waveform, key) == getattr(written_waveform, key)


def test_c_comp_ordered_and_corner_kept():
    model = parse_text(render(pad_file())).models["sg13g2_IOPadOut4mA"]
    assert model.c_comp == {"typ": 216e-15, "min": 203.25e-15, "max": 231.5e-15}
    assert model.c_comp_corner == {"typ": 216e-15, "min": 231.5e-15, "max": 203.25e-15}


@pytest.mark.parametrize("given, written", [
    ((216, 231.5, 203.25), (216, 203.25, 231.5)),
    ((216, 203.25, 231.5), (216, 203.25, 231.5)),
    ((240, 203.25, 231.5), (240, 203.25, 240)),
    ((190, 231.5, 203.25), (190, 190, 231.5)),
], ids=["largest at min", "largest at max", "typ largest", "typ least"])
def test_c_comp_bounds_in_either_order(given, written):
    ibis = pad_file()
    ibis.models["sg13g2_IOPadOut4mA"].c_comp = dict(zip(("typ", "min", "max"), (value * 1e-15 for value in given)))
    model = parse_text(render(ibis)).models["sg13g2_IOPadOut4mA"]
    assert [model.c_comp[column] for column in ("typ", "min", "max")] == pytest.approx(
        [value * 1e-15 for value in written], rel=1e-9, abs=0)


def test_line_of_120_characters_is_written_and_121_refused():
    ibis = pad_file()
    ibis.pins[1].signal = "iovdd_" + "x" * 43
    text = render(ibis)
    assert max(len(line) for line in text.splitlines()) == 120
    assert parse_text(text).pins[1].signal == ibis.pins[1].signal

    ibis.pins[1].signal += "x"
    with pytest.raises(IscorrError, match="is 121 characters long; IBIS allows 120"):
        render(ibis)


def test_rendered_lines_fit():
    text = render(pad_file())
    assert all(len(line) <= 120 for line in text.splitlines())
    assert text.startswith("[IBIS Ver]          7.0\n")
    assert text.endswith("[End]\n")


# numbers

@pytest.mark.parametrize("text, value", [
    ("1M", 1e6), ("1m", 1e-3), ("2.5MHz", 2.5e6), ("2.5mA", 2.5e-3), ("3.3V", 3.3), ("3.3", 3.3),
    ("216.000f", 216e-15), ("216fF", 216e-15), ("1.0F", 1.0), ("4.7nH", 4.7e-9), ("50ohm", 50.0),
    ("10kOhm", 1e4), ("-1.5E+2", -150.0), ("1e-3", 1e-3), (".5", 0.5), ("+7.", 7.0), ("2T", 2e12),
    ("3G", 3e9), ("4u", 4e-6), ("5p", 5e-12), ("0.35ns", 0.35e-9), ("1.23456e-18", 1.23456e-18),
])
def test_read_number(text, value):
    assert read_number(text) == value


def test_read_number_na():
    assert math.isnan(read_number("NA"))


@pytest.mark.parametrize("text", ["1meg", "1.2.3", "3O.0mA", "e5", "1e", "0x10", "1,5", "na", "5 V", "1mX", ""])
def test_read_number_refused(text):
    with pytest.raises(ValueError):
        read_number(text)


@pytest.mark.parametrize("value, text", [
    (1e6, "1.00000M"), (1e-3, "1.00000m"), (216e-15, "216.000f"), (-12.5e-3, "-12.5000m"),
    (999.9996, "1.00000k"), (0.0, "0.00000"), (3.3, "3.30000"), (50.0, "50.0000"), (1.5e12, "1.50000T"),
    (1e-18, "1.00000e-18"), (2e15, "2.00000e+15"), (math.nan, "NA"), (None, "NA"),
])
def test_format_number(value, text):
    assert format_number(value) == text


def test_numbers_read_back_to_six_digits():
    values = np.random.default_rng(7).uniform(-1, 1, 2000) * 10.0 ** np.random.default_rng(8).integers(-20, 16, 2000)
    for value in values:
        assert read_number(format_number(value)) == rounded(value)
        assert math.isclose(read_number(format_number(value)), value, rel_tol=5e-6)


# hand-written input

def test_handwritten_file():
    ibis = parse(CASES / "handwritten.ibs")
    assert ibis.source == "Hand-written from the sg13g2_io pad netlist\nfor the iscorr parser tests."
    assert ibis.notes.endswith("milli.\n\nLines after a blank line stay in the notes.")
    assert ibis.package["R_pkg"] == {"typ": 0.2, "min": 0.15, "max": pytest.approx(math.nan, nan_ok=True)}
    assert ibis.package["L_pkg"]["max"] == 2e-9
    assert [pin.model for pin in ibis.pins] == ["out4ma", "POWER", "GND"]
    assert ibis.pins[0].r_pin == 0.05 and ibis.pins[0].l_pin is None

    model = ibis.models["out4ma"]
    assert model.model_type == "Output"
    assert model.rref == 1e6
    assert model.cref == 1e-3
    assert (model.vinl, model.vinh, model.vmeas) == (0.8, 2.0, 1.65)
    assert model.c_comp == {"typ": 216e-15, "min": 230e-15, "max": 200e-15}
    assert model.pullup_reference == {"typ": 3.3, "min": 3.0, "max": 3.6}
    assert model.temperature_range == {"typ": 27.0, "min": 125.0, "max": -40.0}
    np.testing.assert_array_equal(model.pulldown.min, [-25e-3, np.nan, np.nan, 25e-3])
    np.testing.assert_array_equal(model.pulldown.max, [-35e-3, np.nan, 24e-3, 35e-3])
    assert not model.gnd_clamp.has("min")
    assert model.gnd_clamp.typ[1] == -1e-6
    assert model.ramp.rising == {"typ": (1.98, 0.35e-9), "min": (1.8, 0.5e-9), "max": None}
    assert model.ramp.falling["min"] is None
    assert model.ramp.r_load == 50.0
    assert model.rising[0].c_fixture == 1e-12
    assert model.falling[0].v_fixture_min is None
    assert model.falling[0].fixture_voltage("min") == 3.3
    np.testing.assert_array_equal(model.falling[0].table.x, [0.0, 1e-9])


# writer refusals

def refused_by_writer(change, match):
    ibis = pad_file()
    change(ibis.models["sg13g2_IOPadOut4mA"])
    with pytest.raises(IscorrError, match=match):
        render(ibis)


def test_writer_writes_na_inside_a_column():
    text = render(pad_file())
    row = [line for line in text.splitlines() if line.split()[:1] == [format_number(iv_table().x[5])]][0]
    assert row.split()[2] == "NA"


def test_writer_refuses_na_typ():
    def change(model):
        model.pullup.typ[3] = np.nan
    refused_by_writer(change, r"\[Pullup\] has NA in its typ column")


@pytest.mark.parametrize("row", [0, -1])
def test_writer_refuses_na_at_the_ends(row):
    def change(model):
        model.gnd_clamp.max[row] = np.nan
    refused_by_writer(change, r"\[GND Clamp\] has NA in the first or last row of its max column")


def test_writer_refuses_101_iv_rows():
    def change(model):
        model.power_clamp = iv_table(rows=101)
    refused_by_writer(change, r"\[POWER Clamp\] has 101 rows; IBIS allows at most 100")


def test_writer_refuses_1001_waveform_rows():
    def change(model):
        model.rising[1].table = waveform_table(0.0, 3.3, rows=1001)
    refused_by_writer(change, r"\[Rising Waveform\] has 1001 rows; IBIS allows at most 1000")


def test_writer_refuses_one_iv_row():
    def change(model):
        model.pulldown = Table(*(np.array([0.0]) for _ in range(4)))
    refused_by_writer(change, r"\[Pulldown\] has 1 row")


def test_writer_refuses_capitals_in_the_path(tmp_path):
    with pytest.raises(IscorrError, match="lower case"):
        write(pad_file(), tmp_path / "sg13g2_IOPadOut4mA.ibs")


# parser refusals

@pytest.mark.parametrize("name, message", [
    ("iv_101_rows.ibs", r"\[Pulldown\] has more than 100 rows"),
    ("iv_one_row.ibs", r"\[Pulldown\] has 1 row\(s\); a table needs at least 2"),
    ("iv_voltage_repeats.ibs", r"voltage 0 does not increase"),
    ("waveform_1001_rows.ibs", r"\[Rising Waveform\] has more than 1000 rows"),
    ("waveform_time_back.ibs", r"time 0.9n does not increase"),
    ("row_three_columns.ibs", r"row has 3 columns; it takes 4"),
    ("c_comp_two_values.ibs", r"C_comp takes three values \(typ min max\), found 2"),
    ("typ_na.ibs", r"typ may not be NA"),
    ("garbled_number.ibs", r"'3O.0mA' is not an IBIS number"),
    ("spice_meg.ibs", r"'1meg' is not an IBIS number"),
    ("unknown_keyword.ibs", r"unknown keyword \[Pulldown Curve\]"),
    ("unsupported_keyword.ibs", r"\[Diff Pin\] is an IBIS keyword that iscorr does not support yet"),
    ("missing_end.ibs", r"missing \[End\]"),
    ("version_not_first.ibs", r"\[IBIS Ver\] must come first"),
    ("file_name_mismatch.ibs", r"\[File Name\] sg13g2_io.ibs does not match the file read, file_name_mismatch.ibs"),
    ("Upper_Case.ibs", r"the file name Upper_Case.ibs has capitals"),
    ("text_after_end.ibs", r"nothing but comments may follow \[End\]"),
])
def test_parser_refuses(name, message):
    path = CASES / name
    with pytest.raises(IscorrError, match=message) as refusal:
        parse(path)
    assert str(refusal.value).startswith(f"{path}:{marked_line(path)}: ")


def handwritten_with(old, new):
    text = (CASES / "handwritten.ibs").read_text()
    assert text.count(old) == 1
    return text.replace(old, new)


@pytest.mark.parametrize("keyword, row", [
    ("[pulldown]", "-3.3 -40m -30m -50m"),
    ("[PULLUP]", "-3.3 40m 30m 50m"),
    ("[GND_Clamp]", "-3.6 -120mA NA NA"),
    ("[power clamp]", "-3.6 120mA NA NA"),
    ("[Rising Waveform]", "0.0ns 0.0 0.0 0.0"),
    ("[Falling Waveform]", "0 3.3 3.0 3.6"),
])
def test_table_keyword_carrying_a_row_is_refused(keyword, row):
    text = handwritten_with(f"{keyword}\n", f"{keyword} {row}\n")
    line = text.splitlines().index(f"{keyword} {row}") + 1
    with pytest.raises(IscorrError, match=rf"^case:{line}: {re.escape(keyword)} takes nothing on its own line, "
                                          rf"found '{re.escape(row)}'$"):
        parse_text(text, "case")


def test_table_keyword_followed_by_a_comment_is_read():
    text = handwritten_with("[pulldown]\n", "[pulldown]   | voltage I(typ) I(min) I(max)\n")
    model = parse_text(text).models["out4ma"]
    np.testing.assert_array_equal(model.pulldown.x, [-3.3, 0.0, 1.65, 3.3])
    np.testing.assert_array_equal(model.pulldown.typ, [-30e-3, 0.0, 20e-3, 30e-3])


def test_any_case_reads_the_kit_spelling():
    assert parse(CASES / "Upper_Case.ibs", any_case=True).file_name == "upper_case.ibs"


def test_any_case_names_the_file_read():
    path = CASES / "Other_Case.ibs"
    with pytest.raises(IscorrError, match=r"does not match the file read, Other_Case.ibs") as refusal:
        parse(path, any_case=True)
    assert str(refusal.value).startswith(f"{path}:{marked_line(path)}: ")


def test_missing_file(tmp_path):
    with pytest.raises(IscorrError, match="no such IBIS file"):
        parse(tmp_path / "absent.ibs")


@pytest.mark.parametrize("keyword", [
    "[Package Model] sg13g2_pkg", "[Model Selector] pad_io", "[Driver Schedule]", "[Submodel] dynamic",
    "[Algorithmic Model]", "[External Model]", "[Composite Current]", "[ISSO PU]", "[Series MOSFET]",
])
def test_unsupported_keywords(keyword):
    text = (CASES / "handwritten.ibs").read_text().replace("[Ramp]\n", f"{keyword}\n[Ramp]\n")
    line = text.splitlines().index(keyword) + 1
    with pytest.raises(IscorrError, match=rf"^case:{line}: .* does not support yet"):
        parse_text(text, "case")


def test_keywords_outside_their_section():
    text = (CASES / "handwritten.ibs").read_text().replace("[End]\n", "[Pin] signal_name model_name\n[End]\n")
    with pytest.raises(IscorrError, match=r"\[Pin\] must follow \[Component\]"):
        parse_text(text)


def test_copy_keeps_its_own_name(tmp_path):
    copy = tmp_path / "handwritten.ibs"
    shutil.copy(CASES / "handwritten.ibs", copy)
    assert parse(copy).path == str(copy)
