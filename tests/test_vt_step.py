import re

import numpy as np
import pytest

from iscorr import extract, kit, testbench
from iscorr.spice import SimulationError

NS = 1e-9
PAD = "test_pad"
PORTS = ["vss", "vdd", "iovss", "iovdd", "c2p", "pad"]
CORNER = kit.Corner("typ", "tt", 1.2, 3.3, 25.0)
TOLERANCE = testbench.VT_TOLERANCE
SWING = 1.5


def steps_of(halvings):
    return [testbench.VT_STEP / 2 ** count for count in range(halvings + 1)]


class Converging:
    """Fake session with an edge of SWING volts and a triangular bump at 5 ns, which loses moves[n] of the swing
    between the runs at n and n + 1 halvings and is gone after the last."""

    label = ""

    def __init__(self, moves, falling=False, garble=None):
        self.moves, self.falling, self.garble = list(moves), falling, garble
        self.steps, self.stops = [], []

    def simulate(self, deck, commands, vectors, what="", corner=""):
        words = commands[-1].split()
        step, stop = float(words[1]), float(words[2])
        self.steps.append(step)
        self.stops.append(stop)
        halvings = int(round(np.log2(testbench.VT_STEP / step)))
        height = sum(self.moves[halvings:]) * SWING

        # each run samples a grid of its own step, so two runs share few time points
        time = np.linspace(0.0, stop, int(round(stop / step)) + 1)
        edge = np.clip(time / NS, 0.0, 1.0) * SWING
        bump = height * np.clip(1 - np.abs(time - 5 * NS) / NS, 0.0, None)
        pad = 2.0 + (SWING - edge if self.falling else edge) + bump
        found = {"time": time, "pad": pad}
        if self.garble and self.garble[0] == len(self.steps) - 1:
            found = self.garble[1](found)
        return found


def bench(session, r_fixture=testbench.R_FIXTURE):
    return testbench.Bench(session, PAD, PORTS, CORNER, "* no models\n", "cells.spi", r_fixture)


# the common grid of two runs

def test_movement_is_read_on_both_grids():
    coarse = (np.array([0.0, 1.0, 2.0]), np.array([0.0, 0.0, 2.0]))
    fine = (np.array([0.0, 0.5, 1.5, 2.0]), np.array([0.0, 0.3, 1.0, 2.0]))
    # the coarse grid alone sees no difference at 1.0 and none at its ends; the peak 0.3 lies at 0.5, a point of the
    # fine run only, and at 1.0 the fine run reads 0.65
    assert testbench.movement(coarse, fine) == pytest.approx(0.65 / 2.0, rel=1e-12)
    assert testbench.movement(fine, coarse) == pytest.approx(0.65 / 2.0, rel=1e-12)


def test_movement_of_a_run_without_swing_fails():
    flat = (np.array([0.0, 1.0]), np.array([1.0, 1.0]))
    with pytest.raises(SimulationError, match="no swing"):
        testbench.movement(flat, flat)


# halving until converged

@pytest.mark.parametrize("halvings", range(1, testbench.VT_HALVINGS + 1))
def test_step_halves_until_the_waveform_converges(halvings):
    moves = [3 * TOLERANCE] * (halvings - 1) + [0.4 * TOLERANCE]
    session = Converging(moves)
    wave = bench(session).waveform("rising", 0.0)
    assert session.steps == pytest.approx(steps_of(halvings), rel=1e-12, abs=0)
    assert wave.step == pytest.approx(testbench.VT_STEP / 2 ** halvings, rel=1e-12, abs=0)
    assert wave.movement == pytest.approx(0.4 * TOLERANCE, rel=1e-6)
    # the finest run is the one kept
    assert len(wave.t) == int(round(testbench.VT_STOP / wave.step)) + 1
    assert wave.v[-1] == pytest.approx(2.0 + SWING)


def test_halving_keeps_the_stop_time_of_the_settled_run():
    class Late(Converging):
        """Still moving in its last quarter until the stop time reaches 40 ns."""

        def simulate(self, deck, commands, vectors, what="", corner=""):
            found = super().simulate(deck, commands, vectors, what, corner)
            if self.stops[-1] < 2 * testbench.VT_STOP:
                found["pad"] = found["pad"] + 0.01 * found["time"] / self.stops[-1]
            return found

    session = Late([0.5 * TOLERANCE])
    wave = bench(session).waveform("rising", 0.0)
    assert session.stops == pytest.approx([testbench.VT_STOP, 2 * testbench.VT_STOP, 2 * testbench.VT_STOP], rel=1e-12, abs=0)
    assert session.steps == pytest.approx([testbench.VT_STEP, testbench.VT_STEP, testbench.VT_STEP / 2], rel=1e-12, abs=0)
    assert wave.t[-1] == pytest.approx(2 * testbench.VT_STOP, rel=1e-12, abs=0)


@pytest.mark.parametrize("share, halvings", [(1 - 1e-6, 1), (1 + 1e-6, 2)], ids=["just within", "just past"])
def test_movement_at_the_tolerance(share, halvings):
    session = Converging([share * TOLERANCE, 0.2 * TOLERANCE])
    wave = bench(session).waveform("falling", CORNER.iovdd)
    assert len(session.steps) == halvings + 1
    assert wave.step == pytest.approx(testbench.VT_STEP / 2 ** halvings, rel=1e-12, abs=0)
    expected = share * TOLERANCE if halvings == 1 else 0.2 * TOLERANCE
    assert wave.movement == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("edge, v_fixture, fixture", [("rising", 0.0, "rising into 50 ohm to 0 V"),
                                                       ("falling", CORNER.iovdd, "falling into 50 ohm to 3.3 V")])
def test_never_converged_fails_after_the_last_halving(edge, v_fixture, fixture):
    session = Converging([2 * TOLERANCE] * (testbench.VT_HALVINGS + 2), falling=edge == "falling")
    finest = testbench.VT_STEP / 2 ** testbench.VT_HALVINGS
    message = (f"{PAD} at typ, deck vt.sp {fixture}: the waveform still moved by 0.200 % of the swing between the steps of "
               f"{2 * finest * 1e12:.4g} ps and {finest * 1e12:.4g} ps after {testbench.VT_HALVINGS} halvings of the step; "
               f"less than 0.1 % is needed")
    with pytest.raises(SimulationError, match=re.escape(message)):
        bench(session).waveform(edge, v_fixture)
    assert session.steps == pytest.approx(steps_of(testbench.VT_HALVINGS), rel=1e-12, abs=0)


def test_failure_names_the_fixture_resistance():
    session = Converging([2 * TOLERANCE] * (testbench.VT_HALVINGS + 1))
    with pytest.raises(SimulationError, match="rising into 30 ohm to 0 V: the waveform still moved"):
        bench(session, r_fixture=30.0).waveform("rising", 0.0)


# garbled runs

def empty(found):
    return {"time": np.array([]), "pad": np.array([])}


def one_short(found):
    return {"time": found["time"], "pad": found["pad"][:-1]}


def short_of_stop(found):
    keep = found["time"] <= 0.5 * found["time"][-1]
    return {"time": found["time"][keep], "pad": found["pad"][keep]}


def flat(found):
    return {"time": found["time"], "pad": np.full_like(found["pad"], 1.0)}


@pytest.mark.parametrize("run", [0, 1, 2], ids=["settling run", "first halving", "second halving"])
@pytest.mark.parametrize("garble, message", [
    (empty, "the run gave 0 time points"),
    (one_short, r"the run gave \d+ time points against \d+ pad voltages"),
    (short_of_stop, r"the run gave time points from 0 s to 1e-08 s, not from 0 to 2e-08 s"),
], ids=["empty", "mismatched", "short of the stop time"])
def test_garbled_run_fails(run, garble, message):
    session = Converging([3 * TOLERANCE, 3 * TOLERANCE, 0.1 * TOLERANCE], garble=(run, garble))
    step = testbench.VT_STEP / 2 ** run
    with pytest.raises(SimulationError, match=rf"^{PAD} at typ, deck vt.sp rising into 50 ohm to 0 V at step {step * 1e12:.4g} ps: "
                                              + message):
        bench(session).waveform("rising", 0.0)
    assert len(session.steps) == run + 1


def test_halved_run_without_swing_fails():
    session = Converging([3 * TOLERANCE, 0.1 * TOLERANCE], garble=(1, flat))
    with pytest.raises(SimulationError, match=r"rising into 50 ohm to 0 V at step 5 ps: the finer run has no swing"):
        bench(session).waveform("rising", 0.0)


# carried through measure_corner

class Measured:
    """Fake Bench whose waveforms each have their own step and movement."""

    corner = CORNER

    def iv_refined(self):
        return {}

    def waveform(self, edge, v_fixture):
        index = 2 * (edge == "falling") + (v_fixture != 0.0)
        t = np.linspace(0.0, 1 * NS, 11)
        return testbench.VtWaveform(t, t / NS, testbench.VT_STEP / 2 ** (index + 1), (index + 1) * 1e-4)

    def ccomp_ac(self):
        return np.array([1.0, 2.0]), np.array([1e-13, 1e-13])


def test_measure_corner_carries_step_and_movement():
    result = extract.measure_corner(Measured())
    assert [(wave["edge"], wave["v_fixture"]) for wave in result["waveforms"]] == [
        ("rising", 0.0), ("rising", 3.3), ("falling", 0.0), ("falling", 3.3)]
    assert [wave["step"] for wave in result["waveforms"]] == pytest.approx([5e-12, 2.5e-12, 1.25e-12, 0.625e-12], rel=1e-12, abs=0)
    assert [wave["movement"] for wave in result["waveforms"]] == pytest.approx([1e-4, 2e-4, 3e-4, 4e-4], rel=1e-12, abs=0)
