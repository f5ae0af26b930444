import multiprocessing
from pathlib import Path

import numpy as np
import pytest
from scipy.integrate import solve_ivp

from iscorr import IscorrError, extract, playback, testbench
from iscorr.ibis import model as ibis
from iscorr.spice import Session

NS = 1e-9
VCC = 3.3
R_DOWN = 40.0
R_UP = 60.0
R_FIXTURE = 50.0
TIME = np.linspace(0.0, 2 * NS, 201)


def in_child(function, *arguments):
    # a fresh process for each session, since libngspice keeps global state
    with multiprocessing.get_context("spawn").Pool(1) as pool:
        return pool.apply(function, arguments)


def coefficient_ramp(start, stop, rising=True):
    on = np.clip((TIME - start * NS) / ((stop - start) * NS), 0.0, 1.0)
    return on if rising else 1.0 - on


KU = {"rising": coefficient_ramp(0.2, 1.2), "falling": coefficient_ramp(0.1, 0.9, rising=False)}
KD = {"rising": coefficient_ramp(0.1, 0.9, rising=False), "falling": coefficient_ramp(0.2, 1.2)}


def divider(ku, kd, v_fixture):
    """Pad voltage of the linear driver into R_FIXTURE to v_fixture."""

    # the fixture drives (v_fixture - v) / R_FIXTURE into the pad, the pull-up takes ku * -(VCC - v) / R_UP and the
    # pull-down kd * v / R_DOWN
    return (v_fixture / R_FIXTURE + ku * VCC / R_UP) / (1 / R_FIXTURE + ku / R_UP + kd / R_DOWN)


def table(x, typ):
    empty = np.full_like(typ, np.nan)
    return ibis.Table(np.asarray(x, dtype=float), np.asarray(typ, dtype=float), empty, empty.copy())


def linear_model(fixtures=(0.0, VCC), ku=KU, kd=KD):
    volts = np.linspace(-VCC, 2 * VCC, 7)
    model = ibis.Model("synthetic", "Output", c_comp={"typ": 0.0, "min": 0.0, "max": 0.0},
                       voltage_range={"typ": VCC, "min": np.nan, "max": np.nan},
                       pulldown=table(volts, volts / R_DOWN), pullup=table(volts, -volts / R_UP))
    for edge in ("rising", "falling"):
        waves = [ibis.Waveform(R_FIXTURE, v, table(TIME, divider(ku[edge], kd[edge], v))) for v in fixtures]
        setattr(model, edge, waves)
    return model


# switching coefficients

def test_two_waveforms_recover_ku_and_kd():
    solved, method = playback.switching(playback.column(linear_model(), "typ", 0.0))
    assert method == "two waveforms per edge"
    for edge in ("rising", "falling"):
        t, ku, kd = solved[edge]
        np.testing.assert_array_equal(t, TIME)
        np.testing.assert_allclose(ku, KU[edge], rtol=0, atol=1e-6)
        np.testing.assert_allclose(kd, KD[edge], rtol=0, atol=1e-6)


def test_one_waveform_recovers_ku_with_complementary_kd():
    complement = {edge: 1.0 - KU[edge] for edge in KU}
    model = linear_model(fixtures=(0.0,), kd=complement)
    solved, method = playback.switching(playback.column(model, "typ", 0.0))
    assert method == "one waveform per edge with Ku + Kd = 1"
    for edge in ("rising", "falling"):
        _, ku, kd = solved[edge]
        np.testing.assert_allclose(ku, KU[edge], rtol=0, atol=1e-6)
        np.testing.assert_allclose(ku + kd, 1.0, rtol=0, atol=1e-12)


def test_ramp_alone_gives_linear_ku():
    model = linear_model(fixtures=())
    model.ramp = ibis.Ramp({"typ": (1.8, 0.3 * NS)}, {"typ": (1.8, 0.45 * NS)})
    solved, method = playback.switching(playback.column(model, "typ", 0.0))
    assert method == "[Ramp] alone, linear Ku and Kd"
    t, ku, kd = solved["rising"]
    np.testing.assert_allclose(t, [0.0, 0.5 * NS])
    np.testing.assert_array_equal(ku, [0.0, 1.0])
    np.testing.assert_array_equal(kd, [1.0, 0.0])
    t, ku, kd = solved["falling"]
    np.testing.assert_allclose(t, [0.0, 0.75 * NS])
    np.testing.assert_array_equal(ku, [1.0, 0.0])


def test_identical_fixtures_are_singular():
    with pytest.raises(IscorrError, match="rising waveforms do not determine Ku and Kd"):
        playback.switching(playback.column(linear_model(fixtures=(0.0, 0.0)), "typ", 0.0))


def test_no_waveform_and_no_ramp_is_refused():
    with pytest.raises(IscorrError, match="neither a rising waveform nor \\[Ramp\\]"):
        playback.switching(playback.column(linear_model(fixtures=()), "typ", 0.0))


# switching coefficients through C_comp

C_COMP = 300e-15
FINE = np.linspace(0.0, 2 * NS, 4001)


def smooth_step(middle, width, rising=True):
    def on(t):
        step = 0.5 * (1 + np.tanh((t - middle * NS) / (width * NS)))
        return step if rising else 1 - step
    return on


SMOOTH_KU = {"rising": smooth_step(0.7, 0.08), "falling": smooth_step(0.6, 0.06, rising=False)}
SMOOTH_KD = {"rising": smooth_step(0.6, 0.06, rising=False), "falling": smooth_step(0.7, 0.08)}
COMPLEMENT = {"rising": smooth_step(0.7, 0.08, rising=False), "falling": smooth_step(0.6, 0.06)}


def charging_pad(ku, kd, v_fixture):
    """Pad voltage of the linear driver with C_COMP at the pad, integrated from its settled level at t = 0."""
    def slope(t, v):
        return ((v_fixture - v) / R_FIXTURE + ku(t) * (VCC - v) / R_UP - kd(t) * v / R_DOWN) / C_COMP

    start = divider(ku(0.0), kd(0.0), v_fixture)
    return solve_ivp(slope, (0.0, FINE[-1]), [start], method="LSODA", t_eval=FINE, rtol=1e-10, atol=1e-12).y[0]


def charged_model(fixtures, kd):
    model = linear_model(fixtures=())
    for edge in ("rising", "falling"):
        setattr(model, edge, [ibis.Waveform(R_FIXTURE, v, table(FINE, charging_pad(SMOOTH_KU[edge], kd[edge], v))) for v in fixtures])
    return model


def worst_miss(model, c_comp, kd):
    solved, _ = playback.switching(playback.column(model, "typ", c_comp))
    misses = []
    for edge, (t, ku, found) in solved.items():
        misses += [np.max(np.abs(ku - SMOOTH_KU[edge](t))), np.max(np.abs(found - kd[edge](t)))]
    return max(misses)


def test_two_waveforms_recover_ku_and_kd_through_ccomp():
    model = charged_model((0.0, VCC), SMOOTH_KD)
    assert worst_miss(model, C_COMP, SMOOTH_KD) < 1e-3

    # without the C_comp term, or with its sign flipped, the solve misses by several percent
    assert worst_miss(model, 0.0, SMOOTH_KD) > 20e-3
    assert worst_miss(model, -C_COMP, SMOOTH_KD) > 20e-3


def test_one_waveform_recovers_ku_through_ccomp():
    model = charged_model((0.0,), COMPLEMENT)
    assert worst_miss(model, C_COMP, COMPLEMENT) < 1e-3
    assert worst_miss(model, 0.0, COMPLEMENT) > 20e-3
    assert worst_miss(model, -C_COMP, COMPLEMENT) > 20e-3


# column choice

VOLTAGE_RANGE = {"typ": VCC, "min": 3.0, "max": 3.6}


def apart(x, typ):
    """A table whose min and max columns differ from typ and from each other at every row."""
    typ = np.asarray(typ, dtype=float)
    return ibis.Table(np.asarray(x, dtype=float), typ, 0.8 * typ - 1e-3, 1.25 * typ + 2e-3)


def three_column_model():
    volts = np.linspace(-VCC, 2 * VCC, 7)
    rising = apart(TIME, divider(KU["rising"], KD["rising"], 0.0))
    falling = apart(TIME, divider(KU["falling"], KD["falling"], VCC))
    return ibis.Model("synthetic", "Output", c_comp={"typ": 0.0, "min": 0.0, "max": 0.0}, voltage_range=VOLTAGE_RANGE,
                      pulldown=apart(volts, volts / R_DOWN), pullup=apart(volts, -volts / R_UP),
                      gnd_clamp=apart(volts, 1e-3 * volts + 2e-4), power_clamp=apart(volts, 2e-3 * volts + 3e-4),
                      ramp=ibis.Ramp({"typ": (1.98, 0.3 * NS), "min": (1.8, 0.4 * NS), "max": (2.16, 0.25 * NS)},
                                     {"typ": (1.98, 0.35 * NS), "min": (1.8, 0.45 * NS), "max": (2.16, 0.3 * NS)}),
                      rising=[ibis.Waveform(R_FIXTURE, 0.0, rising)],
                      falling=[ibis.Waveform(R_FIXTURE, VCC, falling, VOLTAGE_RANGE["min"], VOLTAGE_RANGE["max"])])


@pytest.mark.parametrize("name", ["typ", "min", "max"])
def test_column_reads_its_own_column(name):
    model = three_column_model()
    col = playback.column(model, name, 0.1e-12)
    for key in ("pulldown", "pullup", "gnd_clamp", "power_clamp"):
        x, y = getattr(col, key)
        np.testing.assert_array_equal(x, getattr(model, key).x)
        np.testing.assert_array_equal(y, getattr(getattr(model, key), name))
    assert col.vcc == VOLTAGE_RANGE[name]
    assert col.c_comp == 0.1e-12
    for edge, fixture in (("rising", 0.0), ("falling", VOLTAGE_RANGE[name])):
        (r_fixture, v_fixture, _, t, v), = getattr(col, edge)
        assert (r_fixture, v_fixture) == (R_FIXTURE, fixture)
        np.testing.assert_array_equal(t, TIME)
        np.testing.assert_array_equal(v, getattr(getattr(model, edge)[0].table, name))
    assert col.ramp == (model.ramp.rising[name], model.ramp.falling[name])


# table currents

TABLE = (np.array([0.0, 1.0, 2.0, 4.0]), np.array([1.0, 3.0, 4.0, 10.0]))


def test_current_extrapolates_both_ways():
    x = np.array([-1.0, 0.0, 0.5, 3.0, 4.0, 6.0])
    np.testing.assert_allclose(playback._current(TABLE, x), [-1.0, 1.0, 2.0, 7.0, 10.0, 16.0])
    np.testing.assert_array_equal(playback._current(None, x), np.zeros_like(x))


def test_current_extrapolates_with_each_end_slope():
    # the first interval is 1 V wide with slope 50 mS, the last 0.5 V wide with slope 2 mS
    table = (np.array([-1.0, 0.0, 0.5, 2.5, 3.0]), np.array([-0.05, 0.0, 0.02, 0.05, 0.051]))
    x = np.array([-2.5, -1.0, 0.25, 2.75, 3.0, 4.5])
    np.testing.assert_allclose(playback._current(table, x), [-0.125, -0.05, 0.01, 0.0505, 0.051, 0.054], rtol=1e-12)


def pwl_sweep(root, pairs):
    session = Session(Path(root) / "run", "pwl test: ", root)
    deck = f"* pwl beyond its table\nvin in 0 0\nrin in 0 1k\nbout out 0 v = pwl(v(in), {pairs})\nrout out 0 1k\n.end"
    return session.simulate(deck, ["dc vin -1 6 0.25"], ["v-sweep", "v(out)"], what="pwl sweep")


def test_current_extrapolates_as_ngspice_pwl(tmp_path):
    found = in_child(pwl_sweep, tmp_path, playback._pairs(*TABLE))
    np.testing.assert_allclose(found["v(out)"], playback._current(TABLE, found["v-sweep"]), rtol=1e-9, atol=1e-9)


# fixture currents on two time axes

LONG_RUN = (50.0, 0.0, 1e-12, np.array([0.0, 1.0, 2.0, 3.25, 4.25]) * NS, np.array([0.0, 1.0, 3.0, 3.25, 3.3]))
SHORT_RUN = (25.0, VCC, 0.0, np.array([0.0, 0.5, 1.5, 3.0, 3.5]) * NS, np.array([3.3, 3.0, 1.0, 0.4, 0.3]))
GRID = np.array([0.0, 0.5, 1.0, 1.5, 2.0, 3.0, 3.25, 3.5]) * NS


def test_grid_is_the_union_up_to_the_earlier_end():
    for waves in ([LONG_RUN, SHORT_RUN], [SHORT_RUN, LONG_RUN]):
        np.testing.assert_allclose(playback._grid(waves), GRID, rtol=1e-12)


def test_fixture_current_off_its_own_grid():
    # np.gradient takes one-sided differences at the ends and spacing-weighted three-point ones inside
    v, slope, into = playback._fixture_current(LONG_RUN, GRID)
    np.testing.assert_allclose(v, [0.0, 0.5, 1.0, 2.0, 3.0, 3.2, 3.25, 3.2625], rtol=1e-12)
    np.testing.assert_allclose(slope * NS, [1.0, 1.0, 1.5, 2.0, 1.4, 0.2, 0.125, 0.05], rtol=1e-9)
    np.testing.assert_allclose(into, np.array([-1.0, -11.0, -21.5, -42.0, -61.4, -64.2, -65.125, -65.3]) * 1e-3, rtol=1e-9)

    v, slope, into = playback._fixture_current(SHORT_RUN, GRID)
    np.testing.assert_allclose(v, [3.3, 3.0, 2.0, 1.0, 0.8, 0.4, 0.35, 0.3], rtol=1e-12)
    np.testing.assert_allclose(slope * NS, [-0.6, -1.3, -2.0, -1.2, -0.4, -0.24, -0.2, -0.2], rtol=1e-9)
    np.testing.assert_allclose(into, np.array([0.0, 12.0, 52.0, 92.0, 100.0, 116.0, 118.0, 120.0]) * 1e-3, rtol=1e-9, atol=1e-15)


# stimulus and coefficients

def test_coefficients_concatenate_and_truncate():
    t = np.array([0.0, 1.0, 2.0, 3.0]) * NS
    up = np.array([0.0, 0.3, 0.7, 1.0])
    solved = {"rising": (t, up, 1.0 - up), "falling": (t, up[::-1], 1.0 - up[::-1])}
    ku, kd = playback.coefficients(solved, [(2 * NS, "rising"), (4 * NS, "falling")], 10 * NS)
    ku_pairs = np.array(ku.split(), dtype=float).reshape(-1, 2)
    kd_pairs = np.array(kd.split(), dtype=float).reshape(-1, 2)
    np.testing.assert_allclose(ku_pairs[:, 0], np.array([0.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0]) * NS)
    np.testing.assert_allclose(ku_pairs[:, 1], [0.0, 0.0, 0.3, 1.0, 0.7, 0.3, 0.0])
    np.testing.assert_allclose(kd_pairs[:, 1], 1.0 - ku_pairs[:, 1])


def test_stimulus_of_c2p():
    text = playback.stimulus([(2 * NS, "rising"), (22 * NS, "falling")], 1.2, 0.1 * NS, 50 * NS)
    assert text == "0 0 2e-09 0 2.1e-09 1.2 2.2e-08 1.2 2.21e-08 0 5e-08 0"


def test_line_delay():
    lines = ["tfar near 0 probe 0 z0=50 TD=1n", "Tnear pad 0 near 0 Z0=50 td=0.3ns", "tmid near 0 mid 0 z0=50 td=500p"]
    for order in (lines, lines[::-1]):
        network = ".subckt network pad probe\n" + "\n".join(order) + "\n.ends network\n"
        assert playback.line_delay(network) == pytest.approx(0.3 * NS, rel=1e-9, abs=0)
    assert playback.line_delay(".subckt network pad probe\nrload pad probe 50\n.ends network\n") is None


# extraction helpers

def test_ramp_of_a_straight_edge():
    t = np.linspace(0.0, 1.0, 101) * NS
    up = np.clip((t - 0.2 * NS) / (0.5 * NS), 0.0, 1.0) * 3.0
    dv, dt = extract.ramp(t, up)
    assert dv == pytest.approx(1.8)
    assert dt == pytest.approx(0.3 * NS, rel=1e-9, abs=0)
    dv, dt = extract.ramp(t, 3.0 - up)
    assert dv == pytest.approx(1.8)
    assert dt == pytest.approx(0.3 * NS, rel=1e-9, abs=0)


def test_merge_holds_the_final_value_of_a_shorter_run():
    short = {"t": np.array([0.0, 1.0, 2.0]), "v": np.array([0.0, 1.0, 1.5])}
    long = {"t": np.array([0.0, 2.0, 4.0]), "v": np.array([0.0, 0.5, 1.4])}
    for waves in ({"typ": short, "min": long}, {"min": long, "typ": short}):
        times, volts = extract.merge_waveforms(waves)
        np.testing.assert_array_equal(times, [0.0, 1.0, 2.0, 4.0])
        np.testing.assert_allclose(volts["typ"], [0.0, 1.0, 1.5, 1.5])
        np.testing.assert_allclose(volts["min"], [0.0, 0.25, 0.5, 1.4])


# playback in ngspice

def play_on_load(root, behavioural, ku, kd, network):
    session = Session(Path(root) / "run", "playback test: ", root)
    deck = testbench.template("playback_model.sp").substitute(model="synthetic", column="typ", network="load", iovdd="3.3",
                                                             network_file=network, behavioural=behavioural, ku=ku, kd=kd)
    return session.simulate(deck, ["tran 1e-11 3e-9 0 1e-11"], ["time", "probe"], what="rising on 50 ohm")


def test_behavioural_model_reproduces_the_divider_level(tmp_path):
    column = playback.column(linear_model(), "typ", 0.0)
    solved, _ = playback.switching(column)
    ku, kd = playback.coefficients(solved, [(0.5 * NS, "rising")], 3 * NS)
    network = tmp_path / "load.cir"
    network.write_text(".subckt network pad probe\nrload pad 0 50\nrprobe pad probe 1\n.ends network\n")
    found = in_child(play_on_load, tmp_path, playback.subcircuit(column), ku, kd, str(network))
    t, probe = found["time"], found["probe"]
    assert np.max(np.abs(probe[t < 0.5 * NS])) < 1e-6
    high = probe[t > 2 * NS]
    assert high == pytest.approx(divider(1.0, 0.0, 0.0), abs=1e-6)
    assert divider(1.0, 0.0, 0.0) == pytest.approx(1.5)


def test_study_network_takes_the_corner_iovdd_in_the_model_deck(tmp_path):
    column = playback.column(linear_model(), "typ", 0.0)
    solved, _ = playback.switching(column)
    ku, kd = playback.coefficients(solved, [(0.5 * NS, "rising")], 3 * NS)
    idle = ".subckt iscorr_model pad ku kd\nccomp pad 0 1p\n.ends iscorr_model"
    network = Path(__file__).parent / "cases" / "terminations" / "thevenin_midrail.cir"
    found = in_child(play_on_load, tmp_path, idle, ku, kd, str(network))
    assert found["probe"][-1] == pytest.approx(3.3 / 2, rel=1e-6)
