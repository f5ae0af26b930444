import importlib.util
from pathlib import Path

import numpy as np
import pytest

from iscorr import IscorrError

BENCH = Path(__file__).resolve().parent.parent / "bench"


def load(name):
    spec = importlib.util.spec_from_file_location(f"study_{name}", BENCH / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


stage = load("output_stage_fit")

VCC = 3.3
TABLE_V = np.linspace(-3.3, 6.6, 34)
PULLDOWN = (TABLE_V, 0.02 * np.tanh(TABLE_V / 0.8))
PULLUP = (TABLE_V, -0.015 * np.tanh(TABLE_V / 1.1))
GND_CLAMP = (TABLE_V, np.where(TABLE_V < -0.6, (TABLE_V + 0.6) * 0.05, 0.0))
POWER_CLAMP = (TABLE_V, np.where(TABLE_V < -0.6, (TABLE_V + 0.6) * 0.04, 0.0))
SWEEP = np.linspace(0.0, VCC, 67)


def table_sum(ku, kd, v=SWEEP):
    return (ku * np.interp(VCC - v, *PULLUP) + kd * np.interp(v, *PULLDOWN)
            + np.interp(v, *GND_CLAMP) + np.interp(VCC - v, *POWER_CLAMP))


# least-squares fit

def test_fit_gives_back_the_scales_of_a_scaled_sum():
    ku, kd, fitted = stage.fit(SWEEP, table_sum(0.37, 0.58), VCC, PULLUP, PULLDOWN, GND_CLAMP, POWER_CLAMP)
    assert ku == pytest.approx(0.37, rel=1e-9, abs=0)
    assert kd == pytest.approx(0.58, rel=1e-9, abs=0)
    assert np.max(np.abs(fitted - table_sum(0.37, 0.58))) < 1e-12


def test_fit_of_a_saturated_device_misses_where_the_table_shape_fails():
    # a partly-on pull-down that saturates at 4 mA is not a scaled copy of the full pull-down table
    saturated = np.minimum(np.interp(SWEEP, *PULLDOWN), 0.004)
    ku, kd, fitted = stage.fit(SWEEP, saturated, VCC, PULLUP, PULLDOWN)
    worst = stage.worst_miss(SWEEP, saturated, fitted)
    assert 0.0 < kd < 1.0
    assert abs(worst["miss_pct"]) > 5


def test_fit_without_a_pullup_table_fails():
    with pytest.raises(IscorrError, match="pull-up"):
        stage.fit(SWEEP, table_sum(0.5, 0.5), VCC, None, PULLDOWN)


def test_fit_with_a_missing_current_fails():
    current = table_sum(0.5, 0.5)
    current[10] = np.nan
    with pytest.raises(IscorrError, match="finite current"):
        stage.fit(SWEEP, current, VCC, PULLUP, PULLDOWN)


def test_fit_outside_the_tables_fails():
    with pytest.raises(IscorrError, match="outside"):
        stage.fit(np.linspace(0.0, 9.0, 10), np.zeros(10), VCC, PULLUP, PULLDOWN)


# worst miss

@pytest.mark.parametrize("order", [slice(None), slice(None, None, -1)], ids=["ascending", "descending"])
def test_worst_miss_is_the_same_point_in_either_sweep_order(order):
    v = np.linspace(0.0, VCC, 34)
    swept = 0.01 * np.sin(v)
    fitted = swept.copy()
    fitted[7] += 2e-4
    fitted[25] -= 5e-4
    worst = stage.worst_miss(v[order], swept[order], fitted[order])
    assert worst["v"] == pytest.approx(v[25], rel=1e-12, abs=0)
    assert worst["miss_a"] == pytest.approx(-5e-4, rel=1e-9, abs=0)
    assert worst["miss_pct"] == pytest.approx(-5e-4 / np.max(np.abs(swept)) * 100, rel=1e-9, abs=0)


def test_worst_miss_without_a_fitted_current_fails():
    with pytest.raises(IscorrError, match="fitted current"):
        stage.worst_miss(SWEEP, table_sum(0.5, 0.5), SWEEP[:-1])


def test_worst_miss_of_a_dead_sweep_fails():
    with pytest.raises(IscorrError, match="zero"):
        stage.worst_miss(SWEEP, np.zeros_like(SWEEP), np.zeros_like(SWEEP))


# crossings

@pytest.mark.parametrize("falling", [False, True])
def test_crossing_of_a_ramp_is_interpolated(falling):
    t = np.linspace(0.0, 4e-9, 41)
    v = np.clip((t - 1e-9) / 2e-9, 0.0, 1.0) * 3.3
    if falling:
        v = 3.3 - v
    assert stage.crossing(t, v) == pytest.approx(2e-9, rel=1e-9, abs=0)
    assert stage.crossing(t, v, 0.5, 1.5e-9, 4e-9) == pytest.approx(2.25e-9, rel=1e-9, abs=0)


def test_crossing_of_a_flat_waveform_fails():
    with pytest.raises(IscorrError, match="does not move"):
        stage.crossing(np.linspace(0.0, 1e-9, 5), np.full(5, 1.2))


# inputs

def test_missing_ibis_file_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(stage, "IBIS", tmp_path)
    with pytest.raises(IscorrError, match="no such IBIS file"):
        stage.model_of("sg13g2_IOPadOut4mA", "typ")


def test_full_file_is_read_where_it_exists(tmp_path, monkeypatch):
    monkeypatch.setattr(stage, "IBIS", tmp_path)
    assert stage.ibis_file("sg13g2_IOPadOut16mA", "typ") == tmp_path / "sg13g2_iopadout16ma.ibs"
    (tmp_path / "full").mkdir()
    (tmp_path / "full" / "sg13g2_iopadout16ma.ibs").write_text("")
    assert stage.ibis_file("sg13g2_IOPadOut16mA", "typ") == tmp_path / "full" / "sg13g2_iopadout16ma.ibs"


def test_output_stage_without_its_clamps_fails():
    source = ".subckt sg13g2_IOPadOut4mA vss vdd iovss iovdd c2p pad\nXdcndiode iovss pad iovdd sg13g2_DCNDiode\n.ends sg13g2_IOPadOut4mA\n"
    with pytest.raises(IscorrError, match="one N and one P"):
        stage.output_stage("sg13g2_IOPadOut4mA", source)


def test_output_stage_brings_the_gates_out():
    source = (".subckt padx vss vdd iovss iovdd c2p pad\n"
              "Xnclamp iovss iovdd pad ng sg13g2_Clamp_N2N2D\nXpclamp iovss iovdd pad pg sg13g2_Clamp_P2N2D\n"
              "Xdcndiode iovss pad iovdd sg13g2_DCNDiode\nXgatelu vdd vss iovdd c2p ng pg sg13g2_GateLevelUpInv\n.ends padx\n")
    text = stage.output_stage("padx", source)
    assert "Xnclamp iovss iovdd pad ngate sg13g2_Clamp_N2N2D" in text
    assert "Xpclamp iovss iovdd pad pgate sg13g2_Clamp_P2N2D" in text
    assert "GateLevelUpInv" not in text
    assert text.splitlines()[0] == ".subckt padx_study_stage iovss iovdd pad ngate pgate"


# gate waveforms of the driven stage

bias = load("rise_bias")


def test_gate_segment_ends_once_both_gates_have_settled():
    t = np.linspace(0.0, 10e-9, 1001)
    ngate = 3.3 * np.clip(1 - (t - 1e-9) / 1e-9, 0.0, 1.0)
    pgate = 3.3 * np.clip(1 - (t - 1.5e-9) / 1e-9, 0.0, 1.0)
    (kept, n, p), error = bias.gate_segment(t, ngate, pgate)
    assert kept[0] == 0.0
    assert 2.5e-9 <= kept[-1] <= 2.6e-9
    assert error <= bias.GATE_PWL_TOLERANCE


def test_gate_pwl_places_each_edge_and_holds_until_stop():
    rising = (np.array([0.0, 1e-9, 2e-9]), np.array([3.3, 1.0, 0.0]), np.array([3.3, 2.0, 0.0]))
    falling = (np.array([0.0, 1e-9, 2e-9]), np.array([0.0, 2.0, 3.3]), np.array([0.0, 1.0, 3.3]))
    ngate, pgate = bias.gate_pwl({"rising": rising, "falling": falling}, [(2e-9, "rising"), (12e-9, "falling")], 30e-9)
    pairs = np.array(ngate.replace("+", " ").split(), dtype=float).reshape(-1, 2)
    assert np.all(np.diff(pairs[:, 0]) > 0)
    assert pairs[0].tolist() == [0.0, 3.3]
    assert pairs[-1].tolist() == [30e-9, 3.3]
    assert [3e-9, 1.0] in pairs.tolist() and [13e-9, 2.0] in pairs.tolist()
    assert np.array(pgate.replace("+", " ").split(), dtype=float).reshape(-1, 2)[:, 0].tolist() == pairs[:, 0].tolist()
