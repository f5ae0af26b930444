import multiprocessing
import re
from pathlib import Path

import numpy as np
import pytest

from iscorr import IscorrError, kit, netlist, testbench
from iscorr.spice import Session, SimulationError

PAD = "test_pad"
PORTS = ["vss", "vdd", "iovss", "iovdd", "c2p", "pad"]
CORNER = kit.Corner("typ", "tt", 1.2, 3.3, 25.0)
HEADER = ".temp 25\n.param vdd=1.2\n.param iovdd=3.3\n.model leak d (is=1n cjo=0)\n"
CAPACITANCE = 200e-15

# both leak far more than a pad does, and both must cancel between the ramp up and the ramp down
COMPANIONS = {"diode": "dleak iovss pad leak", "resistor": "rleak pad iovss 1meg"}


def in_child(function, *arguments):
    # a fresh process for each session, since libngspice keeps global state
    with multiprocessing.get_context("spawn").Pool(1) as pool:
        return pool.apply(function, arguments)


def off_variant(companion):
    subckt, ports, _ = netlist.fixture(PAD, PORTS, "off")
    return f".subckt {subckt} {ports}\ncpad pad iovss 200f\n{companion}\n.ends {subckt}\n"


def measure(root, method, cells, header):
    root = Path(root)
    path = root / "cells.spi"
    if cells is not None:
        path.write_text(cells)
    session = Session(root / "run", "", root)
    return getattr(testbench.Bench(session, PAD, PORTS, CORNER, header, path), method)()


# C_comp of a known capacitor

@pytest.mark.parametrize("companion", COMPANIONS)
def test_ccomp_ac_reads_the_capacitor(tmp_path, companion):
    bias, values = in_child(measure, tmp_path, "ccomp_ac", off_variant(COMPANIONS[companion]), HEADER)
    np.testing.assert_allclose(bias, testbench.CCOMP_FRACTIONS * CORNER.iovdd)
    assert values == pytest.approx(np.full(len(bias), CAPACITANCE), rel=0.01, abs=0)


@pytest.mark.parametrize("companion", COMPANIONS)
def test_ccomp_ramp_reads_the_capacitor(tmp_path, companion):
    value = in_child(measure, tmp_path, "ccomp_ramp", off_variant(COMPANIONS[companion]), HEADER)
    assert value == pytest.approx(CAPACITANCE, rel=0.01, abs=0)


@pytest.mark.parametrize("method", ["ccomp_ac", "ccomp_ramp"])
@pytest.mark.parametrize("cells, header, error, message", [
    ("* no subcircuit\n", HEADER, SimulationError, "unknown subckt"),
    (off_variant(COMPANIONS["diode"]), HEADER.replace(".param iovdd=3.3\n", ""), SimulationError,
     r"Undefined parameter \[iovdd\]"),
    (None, HEADER, IscorrError, "which does not exist"),
], ids=["no subcircuit", "no iovdd", "no netlist"])
def test_ccomp_refuses_a_broken_input(tmp_path, method, cells, header, error, message):
    with pytest.raises(error, match=message):
        in_child(measure, tmp_path, method, cells, header)


# V-t settling

class Settling:
    """Fake session whose rising pad still moves by the fraction moving of its swing in the last quarter, until the
    stop time reaches settles."""

    label = ""

    def __init__(self, moving, settles=np.inf):
        self.moving, self.settles, self.stops, self.steps = moving, settles, [], []

    def simulate(self, deck, commands, vectors, what="", corner=""):
        stop = float(commands[-1].split()[2])
        self.stops.append(stop)
        self.steps.append(float(commands[-1].split()[1]))
        share = self.moving if stop < self.settles else 0.0
        time = np.linspace(0.0, stop, 401)
        pad = np.interp(time, [0.0, 0.5 * stop, 0.75 * stop, stop], [0.0, 1 - share, 1 - share, 1.0])
        return {"time": time, "pad": pad}


def settling_run(tmp_path, session):
    return testbench.Bench(session, PAD, PORTS, CORNER, "* no models\n", tmp_path / "cells.spi").waveform("rising", 0.0)


def settling_stops(session):
    """Stop times of the runs at VT_STEP, which look for the settled pad."""

    # the fake's waveform does not change with the step, so one halving follows at the last stop time
    assert session.steps[-1] == pytest.approx(testbench.VT_STEP / 2, rel=1e-12, abs=0)
    assert session.stops[-1] == session.stops[-2]
    return [stop for stop, step in zip(session.stops, session.steps) if step == testbench.VT_STEP]


def test_waveform_just_settled_is_kept(tmp_path):
    session = Settling(0.999 * testbench.VT_SETTLED)
    wave = settling_run(tmp_path, session)
    assert settling_stops(session) == [testbench.VT_STOP]
    assert wave.t[-1] == testbench.VT_STOP


def test_waveform_still_moving_runs_twice_as_long(tmp_path):
    session = Settling(1.001 * testbench.VT_SETTLED, settles=2 * testbench.VT_STOP)
    wave = settling_run(tmp_path, session)
    assert settling_stops(session) == pytest.approx([testbench.VT_STOP, 2 * testbench.VT_STOP], rel=1e-9, abs=0)
    assert wave.t[-1] == pytest.approx(2 * testbench.VT_STOP, rel=1e-9, abs=0)


def test_waveform_never_settled_fails(tmp_path):
    session = Settling(1.001 * testbench.VT_SETTLED)
    longest = testbench.VT_STOP * 2 ** testbench.VT_DOUBLINGS
    with pytest.raises(SimulationError, match=re.escape(f"had not settled after {longest:.3g} s")):
        settling_run(tmp_path, session)
    assert session.stops == pytest.approx([testbench.VT_STOP * 2 ** count for count in range(testbench.VT_DOUBLINGS + 1)],
                                          rel=1e-9, abs=0)
