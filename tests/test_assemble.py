import numpy as np
import pytest

from iscorr import extract, kit, testbench

NS = 1e-9
FF = 1e-15
PAD = "sg13g2_IOPadOut4mA"
CORNERS = kit.corners()
SWEEP = np.round(np.linspace(-4.5, 7.5, 241), 6)

# every corner differs in strength, edge timing, run length and C_comp
STRENGTH = {"typ": 1.0, "slow": 0.7, "fast": 1.4}
DELAY = {"typ": 0.2 * NS, "slow": 0.3 * NS, "fast": 0.15 * NS}
EDGE = {"typ": 0.5 * NS, "slow": 0.8 * NS, "fast": 0.35 * NS}
STOP = {"typ": 3.0 * NS, "slow": 4.0 * NS, "fast": 2.5 * NS}
CCOMP = {"typ": 200 * FF, "slow": 260 * FF, "fast": 170 * FF}
# the V-t step and the movement against the run at twice the step, of each corner and fixture
VT_STEPS = {"typ": (5e-12, 2.5e-12), "slow": (2.5e-12, 5e-12), "fast": (1.25e-12, 5e-12)}
VT_MOVEMENTS = {"typ": (4e-4, 2e-4), "slow": (1e-4, 9e-4), "fast": (6e-4, 3e-4)}

TABLES = {
    "pulldown": lambda corner, x: STRENGTH[corner.name] * (x / 40 + 1e-3),
    "pullup": lambda corner, x: -STRENGTH[corner.name] * (x / 60 + 2e-3),
    "gnd_clamp": lambda corner, x: STRENGTH[corner.name] * (x * 1e-3 - 3e-4),
    "power_clamp": lambda corner, x: STRENGTH[corner.name] * (x * 2e-3 + 5e-4),
}


def off_pad(corner, v):
    return STRENGTH[corner.name] * (v * 2e-4 + 1e-5)


def levels(corner, edge, fixture):
    """(start, end) of one edge, with the fixture at 0 V or at iovdd."""
    iovdd = corner.iovdd
    low, high = (0.0, 0.55 * iovdd) if fixture == 0.0 else (0.4 * iovdd, iovdd)
    return (low, high) if edge == "rising" else (high, low)


def edge_voltage(corner, edge, fixture, t):
    start, end = levels(corner, edge, fixture)
    return start + (end - start) * np.clip((t - DELAY[corner.name]) / EDGE[corner.name], 0.0, 1.0)


def corner_result(corner):
    v = SWEEP
    off = {"v": v, "pad": off_pad(corner, v), "gnd": TABLES["gnd_clamp"](corner, v),
           "power": TABLES["power_clamp"](corner, corner.iovdd - v)}
    low = {**off, "pad": TABLES["pulldown"](corner, v) + off_pad(corner, v)}
    high = {**off, "pad": TABLES["pullup"](corner, corner.iovdd - v) + off_pad(corner, v)}
    t = np.linspace(0.0, STOP[corner.name], round(STOP[corner.name] / 10e-12) + 1)
    waveforms = [{"edge": edge, "v_fixture": fixture, "t": t, "v": edge_voltage(corner, edge, fixture, t),
                  "step": VT_STEPS[corner.name][index], "movement": VT_MOVEMENTS[corner.name][index]}
                 for edge in ("rising", "falling") for index, fixture in enumerate((0.0, corner.iovdd))]
    return {"corner": corner.name, "iv": {"low": low, "high": high, "off": off}, "waveforms": waveforms,
            "ccomp": CCOMP[corner.name], "ccomp_outliers": [], "ccomp_points": {"bias": np.array([]), "values": np.array([])}}


def assembled():
    results = {name: corner_result(corner) for name, corner in CORNERS.items()}
    model, _ = extract.assemble(PAD, results, CORNERS)
    return model, {corner.column: corner for corner in CORNERS.values()}


def test_assemble_fills_each_column_from_its_corner():
    model, by_column = assembled()
    for column, corner in by_column.items():
        for name, current in TABLES.items():
            table = getattr(model, name)
            np.testing.assert_allclose(table.column(column), current(corner, table.x), rtol=1e-9, atol=1e-12)

        for edge in ("rising", "falling"):
            ground, iovdd = getattr(model, edge)
            assert ground.fixture_voltage(column) == 0.0
            assert iovdd.fixture_voltage(column) == corner.iovdd
            for wave, fixture in ((ground, 0.0), (iovdd, corner.iovdd)):
                expected = edge_voltage(corner, edge, fixture, wave.table.x)
                np.testing.assert_allclose(wave.table.column(column), expected, rtol=0, atol=1e-9)


def test_assemble_ramp_of_each_corner():
    model, by_column = assembled()
    for column, corner in by_column.items():
        edge = EDGE[corner.name]
        assert model.ramp.rising[column] == pytest.approx((0.6 * 0.55 * corner.iovdd, 0.6 * edge), rel=1e-9, abs=0)
        assert model.ramp.falling[column] == pytest.approx((0.6 * 0.6 * corner.iovdd, 0.6 * edge), rel=1e-9, abs=0)


def test_assemble_pairs_ccomp_with_its_corner():
    model, by_column = assembled()
    for column, corner in by_column.items():
        assert model.c_comp_corner[column] == pytest.approx(CCOMP[corner.name], rel=1e-9, abs=0)
    assert model.c_comp == {"typ": pytest.approx(200 * FF, rel=1e-9, abs=0), "min": pytest.approx(170 * FF, rel=1e-9, abs=0),
                            "max": pytest.approx(260 * FF, rel=1e-9, abs=0)}


def test_assemble_reports_the_finest_step_and_the_largest_movement():
    results = {name: corner_result(corner) for name, corner in CORNERS.items()}
    _, report = extract.assemble(PAD, results, CORNERS)
    for edge in ("rising", "falling"):
        for index, fixture in enumerate(("ground", "iovdd")):
            entry = report["waveforms"][f"{edge}_{fixture}"]
            assert entry["step_ps"] == pytest.approx(min(steps[index] for steps in VT_STEPS.values()) * 1e12, rel=1e-12)
            assert entry["movement_pct"] == pytest.approx(max(moves[index] for moves in VT_MOVEMENTS.values()) * 100, rel=1e-12)
            for name in CORNERS:
                assert entry["corners"][name]["step_ps"] == pytest.approx(VT_STEPS[name][index] * 1e12, rel=1e-12)
                assert entry["corners"][name]["movement_pct"] == pytest.approx(VT_MOVEMENTS[name][index] * 100, rel=1e-12)


# curved edges, each corner with its own time constant and its own time step
TAU = {"typ": 0.3 * NS, "slow": 0.5 * NS, "fast": 0.2 * NS}
STEP = {"typ": 7e-12, "slow": 11e-12, "fast": 5e-12}


def curved_voltage(corner, edge, fixture, t):
    start, end = levels(corner, edge, fixture)
    tau = TAU[corner.name]
    if edge == "rising":
        return start + (end - start) * (1 - np.exp(-np.clip(t - DELAY[corner.name], 0.0, None) / tau))
    return start + (end - start) * (1 + np.tanh((t - DELAY[corner.name] - 2 * tau) / tau)) / 2


def curved_result(corner):
    result = corner_result(corner)
    t = np.arange(0.0, STOP[corner.name] + STEP[corner.name] / 2, STEP[corner.name])
    for wave in result["waveforms"]:
        wave["t"], wave["v"] = t, curved_voltage(corner, wave["edge"], wave["v_fixture"], t)
    return result


def placement_error(table_t, table_v, source_t, source_v):
    """Worst gap between the table and its source as a fraction of the source's swing."""

    # Both are piecewise linear, so the gap peaks at a breakpoint of either. A source that ends before the table
    # holds its last value, as it does in the merged runs.
    at = np.union1d(source_t, table_t)
    gap = np.abs(np.interp(at, table_t, table_v) - np.interp(at, source_t, source_v))
    return float(gap.max() / np.ptp(source_v))


def test_assemble_reports_the_interpolation_error_of_each_vt_table():
    results = {name: curved_result(corner) for name, corner in CORNERS.items()}
    model, report = extract.assemble(PAD, results, CORNERS)
    by_column = {corner.column: corner for corner in CORNERS.values()}
    worst_columns = set()
    for edge in ("rising", "falling"):
        for wave, fixture in zip(getattr(model, edge), ("ground", "iovdd")):
            errors = {}
            for column, corner in by_column.items():
                target = 0.0 if fixture == "ground" else corner.iovdd
                source = next(each for each in results[corner.name]["waveforms"] if each["edge"] == edge and each["v_fixture"] == target)
                errors[column] = placement_error(wave.table.x, wave.table.column(column), source["t"], source["v"]) * 100
            reported = report["waveforms"][f"{edge}_{fixture}"]["error_pct"]
            assert reported == pytest.approx(max(errors.values()), rel=1e-9, abs=0)
            assert testbench.VT_TOLERANCE * 50 < reported <= testbench.VT_TOLERANCE * 100
            worst_columns.add(max(errors, key=errors.get))
    assert len(worst_columns) > 1
