import math
import string
from dataclasses import dataclass
from pathlib import Path
from typing import NamedTuple

import numpy as np

from . import IscorrError, kit, netlist
from .spice import SimulationError

DECKS = kit.ROOT / "decks"
TABLE_RANGE = (-3.6, 7.2)
STEP = 0.005
FINE_STEP = 0.001
EDGE = 100e-12
R_FIXTURE = 50.0
VT_STOP = 20e-9
VT_STEP = 10e-12
VT_DOUBLINGS = 3
VT_HALVINGS = 4
VT_SETTLED = 1e-3
CCOMP_FRACTIONS = np.round(np.linspace(0.1, 0.9, 17), 4)
CCOMP_FREQUENCY = 10e6
IV_TOLERANCE = 0.001
VT_TOLERANCE = 0.001


class VtWaveform(NamedTuple):
    """The finest run, with its movement as a fraction of the swing against the run at twice its step."""

    t: np.ndarray
    v: np.ndarray
    step: float
    movement: float


def movement(coarse, fine):
    """Largest difference of the two runs as a fraction of the finer run's swing."""
    (t_coarse, v_coarse), (t_fine, v_fine) = coarse, fine
    swing = abs(v_fine[-1] - v_fine[0])
    if not swing > 0:
        raise SimulationError("the finer run has no swing")

    # both runs are linear between their points, as a table is, so the difference peaks at a point of either run
    times = np.union1d(t_coarse, t_fine)
    return float(np.max(np.abs(np.interp(times, t_coarse, v_coarse) - np.interp(times, t_fine, v_fine)))) / swing


def template(name):
    return string.Template((DECKS / name).read_text())


@dataclass
class Bench:
    """One pad at one corner in one ngspice session."""

    session: object
    pad: str
    ports: list
    corner: kit.Corner
    header: str
    netlist: Path
    r_fixture: float = R_FIXTURE

    def deck(self, name, **values):
        values = {"pad": self.pad, "header": self.header, "netlist": Path(self.netlist).resolve(), **values}
        try:
            return template(name).substitute(values)
        except KeyError as error:
            raise IscorrError(f"deck {name} needs a value for {error}") from None

    def what(self, deck, detail=""):
        return f"{self.pad} at {self.corner.name}, deck {deck}{' ' + detail if detail else ''}"

    def run(self, name, commands, vectors, detail="", profile=None, **values):
        deck = self.deck(name, **values)
        try:
            steps = {} if profile is None else {"profile": profile}
            return self.session.simulate(deck, commands, vectors, what=self.what(name, detail), corner=self.corner.name, **steps)
        except SimulationError as error:
            raise SimulationError(str(error).replace(self.session.label, "", 1)) from None

    def sweep_range(self):
        low = min(TABLE_RANGE[0], self.corner.iovdd - TABLE_RANGE[1])
        high = max(TABLE_RANGE[1], self.corner.iovdd - TABLE_RANGE[0])
        return low, high

    def iv_sweep(self, state):
        """Currents into the pad and those returned by iovss and iovdd, over the whole sweep range."""
        subckt, ports, controls = netlist.fixture(self.pad, self.ports, state)
        low, high = self.sweep_range()
        vectors = self.run("iv.sp", [f"dc vpad {low:.4f} {high:.4f} {STEP}"], ["v-sweep", "vpad#branch", "viovss#branch", "viovdd#branch"],
                           state, state=state, subckt=subckt, ports=ports, controls=controls)
        return {"v": vectors["v-sweep"], "pad": -vectors["vpad#branch"], "gnd": vectors["viovss#branch"], "power": vectors["viovdd#branch"]}

    def iv_points(self, state, voltages):
        """One DC sweep over an index that a PWL source maps to the given pad voltages."""
        voltages = np.asarray(voltages, dtype=float)
        subckt, ports, controls = netlist.fixture(self.pad, self.ports, state)
        pairs = ", ".join(f"{index}, {value:.6g}" for index, value in enumerate(voltages))
        if len(voltages) == 1:
            pairs += f", 1, {voltages[0]:.6g}"
        vectors = self.run("iv_points.sp", [f"dc vindex 0 {max(len(voltages) - 1, 1)} 1"],
                           ["v(pad)", "vpad#branch", "viovss#branch", "viovdd#branch"], f"{state} points",
                           state=state, subckt=subckt, ports=ports, controls=controls, points=pairs)
        count = len(voltages)
        applied = vectors["v(pad)"][:count]
        if not np.allclose(applied, voltages, atol=1e-6):
            raise SimulationError(f"{self.what('iv_points.sp')}: the pad did not reach the asked voltages")
        return {"v": voltages, "pad": vectors["vpad#branch"][:count], "gnd": vectors["viovss#branch"][:count],
                "power": vectors["viovdd#branch"][:count]}

    def iv_refined(self):
        """The low, high and off sweeps, with 1 mV points added at sharp bends."""
        sweeps = {state: self.iv_sweep(state) for state in ("low", "high", "off")}
        curves = [sweeps["low"]["pad"] - sweeps["off"]["pad"], sweeps["high"]["pad"] - sweeps["off"]["pad"],
                  sweeps["off"]["gnd"], sweeps["off"]["power"]]
        v = np.round(sweeps["off"]["v"], 6)
        marked = np.zeros(len(v) - 1, dtype=bool)
        for curve in curves:
            scale = float(np.max(np.abs(curve))) or 1.0
            # Refine where the second difference exceeds the tolerance. The output stage bends sharply well above
            # iovdd at the fast corner, and a table on the 5 mV grid there missed a fresh sweep by 0.2 % of full scale.
            bend = np.abs(curve[2:] - 2 * curve[1:-1] + curve[:-2]) / scale
            for index in np.flatnonzero(bend > IV_TOLERANCE) + 1:
                marked[index - 1:index + 1] = True
        if not marked.any():
            return sweeps
        count = int(round(STEP / FINE_STEP))
        fine = np.unique(np.round(np.concatenate([v[index] + FINE_STEP * np.arange(1, count) for index in np.flatnonzero(marked)]), 6))
        for state in sweeps:
            added = self.iv_points(state, fine)
            merged = {key: np.concatenate([sweeps[state][key], added[key]]) for key in ("v", "pad", "gnd", "power")}
            order = np.argsort(merged["v"])
            sweeps[state] = {key: value[order] for key, value in merged.items()}
        return sweeps

    def waveform(self, edge, v_fixture, stop=VT_STOP):
        """Pad voltage after a c2p edge at t = 0 into r_fixture to v_fixture, from the finest run."""
        vdd = self.corner.vdd
        first, second = (0, vdd) if edge == "rising" else (vdd, 0)
        enable = "vc2p_en c2p_en 0 {vdd}" if "c2p_en" in self.ports else ""
        fixture = f"{edge} into {self.r_fixture:g} ohm to {v_fixture:g} V"

        def run(step, stop):
            commands = [f"alter vfixture dc={v_fixture:.6g}", f"alter @vc2p[pulse] = [ {first:.6g} {second:.6g} 0 {EDGE:.6g} {EDGE:.6g} 1 2 ]",
                        f"tran {step:.4g} {stop:.4g} 0 {step:.4g}"]
            detail = f"{edge} into {v_fixture:g} V" + ("" if step == VT_STEP else f" at step {step * 1e12:.4g} ps")
            vectors = self.run("vt.sp", commands, ["time", "pad"], detail, ports=" ".join(self.ports),
                               edge=f"{EDGE:.6g}", enable=enable, r_fixture=f"{self.r_fixture:g}")
            t, v = np.asarray(vectors["time"], dtype=float), np.asarray(vectors["pad"], dtype=float)
            problem = None
            if t.ndim != 1 or v.ndim != 1 or t.size != v.size:
                problem = f"{t.size} time points against {v.size} pad voltages"
            elif t.size < 2:
                problem = f"{t.size} time points"
            elif not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
                problem = "NaN or inf"
            elif np.any(np.diff(t) < 0):
                problem = "time points out of order"
            elif abs(t[0]) > 1e-6 * stop or abs(t[-1] - stop) > 1e-6 * stop:
                problem = f"time points from {t[0]:.4g} s to {t[-1]:.4g} s, not from 0 to {stop:.4g} s"
            if problem:
                raise SimulationError(f"{self.what('vt.sp', fixture)} at step {step * 1e12:.4g} ps: the run gave {problem}")
            return t, v

        for _ in range(VT_DOUBLINGS + 1):
            t, v = run(VT_STEP, stop)
            swing = abs(v[-1] - v[0])
            tail = v[t >= 0.75 * stop]
            if swing > 0 and np.ptp(tail) <= VT_SETTLED * swing:
                break
            stop *= 2
        else:
            raise SimulationError(f"{self.what('vt.sp', edge)}: the pad had not settled after {stop / 2:.3g} s")

        step, last = VT_STEP, (t, v)
        for _ in range(VT_HALVINGS):
            step /= 2
            finer = run(step, stop)
            try:
                moved = movement(last, finer)
            except SimulationError as error:
                raise SimulationError(f"{self.what('vt.sp', fixture)} at step {step * 1e12:.4g} ps: {error}") from None
            if moved < VT_TOLERANCE:
                return VtWaveform(*finer, step, moved)
            last = finer
        raise SimulationError(f"{self.what('vt.sp', fixture)}: the waveform still moved by {moved * 100:.3f} % of the swing "
                              f"between the steps of {2 * step * 1e12:.4g} ps and {step * 1e12:.4g} ps after {VT_HALVINGS} halvings "
                              f"of the step; less than {VT_TOLERANCE * 100:g} % is needed")

    def ccomp_ac(self):
        """(bias voltages, driver-off small-signal capacitance in farads at each)."""
        subckt, ports, controls = netlist.fixture(self.pad, self.ports, "off")
        values = []
        for fraction in CCOMP_FRACTIONS:
            bias = fraction * self.corner.iovdd
            vectors = self.run("ccomp_ac.sp", [f"alter vpad dc={bias:.6g}", f"ac lin 1 {CCOMP_FREQUENCY:g} {CCOMP_FREQUENCY:g}"],
                               ["vpad#branch"], f"at {bias:.3f} V", subckt=subckt, ports=ports, controls=controls)
            admittance = -vectors["vpad#branch"][0]
            values.append(admittance.imag / (2 * math.pi * CCOMP_FREQUENCY))
        return CCOMP_FRACTIONS * self.corner.iovdd, np.array(values)

    def ccomp_ramp(self, seconds=1e-6):
        """Driver-off capacitance in farads from the charge taken over a slow ramp up and back down."""
        subckt, ports, controls = netlist.fixture(self.pad, self.ports, "off")
        low, high = 0.1 * self.corner.iovdd, 0.9 * self.corner.iovdd
        hold = seconds / 10
        times = {"hold": hold, "top": hold + seconds, "fall": 2 * hold + seconds, "end": 2 * hold + 2 * seconds}
        stop = times["end"] + hold
        vectors = self.run("ccomp_ramp.sp", [f"tran {seconds / 500:.4g} {stop:.4g} 0 {seconds / 500:.4g}"], ["time", "vpad#branch"], "ramp",
                           subckt=subckt, ports=ports, controls=controls, low=f"{low:.6g}", high=f"{high:.6g}",
                           **{key: f"{value:.6g}" for key, value in times.items()})
        t, current = vectors["time"], -vectors["vpad#branch"]
        up = (t >= hold) & (t <= times["top"])
        down = (t >= times["fall"]) & (t <= times["end"])
        charge_up = np.trapezoid(current[up], t[up])
        charge_down = np.trapezoid(current[down], t[down])

        # take the difference, since the leakage flows the same way on both ramps and cancels
        return (charge_up - charge_down) / (2 * (high - low))


def session_for(pad, corner_name, root=Path("."), job=None):
    from .spice import Session

    folder = Path(root) / "build" / "runs" / pad / corner_name
    if job:
        folder = folder / job
    return Session(folder, f"{pad} at {corner_name}: ", root), folder


