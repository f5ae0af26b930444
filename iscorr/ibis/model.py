from dataclasses import dataclass, field

import numpy as np

COLUMNS = ("typ", "min", "max")


@dataclass
class Table:
    """An I-V or V-t table, with x in volts or seconds and nan where a column is NA."""

    x: np.ndarray
    typ: np.ndarray
    min: np.ndarray
    max: np.ndarray

    def column(self, name):
        return getattr(self, name)

    def has(self, name):
        return bool(np.isfinite(self.column(name)).any())


@dataclass
class Waveform:
    """[Rising Waveform] or [Falling Waveform] with its fixture."""

    r_fixture: float
    v_fixture: float
    table: Table
    v_fixture_min: float = None
    v_fixture_max: float = None
    c_fixture: float = 0.0
    l_fixture: float = 0.0
    r_dut: float = 0.0
    l_dut: float = 0.0
    c_dut: float = 0.0

    def fixture_voltage(self, column):
        value = {"typ": self.v_fixture, "min": self.v_fixture_min, "max": self.v_fixture_max}[column]
        return self.v_fixture if value is None else value


@dataclass
class Ramp:
    """dV/dt_r and dV/dt_f as {column: (dv, dt)}, None where the column is NA."""

    rising: dict
    falling: dict
    r_load: float = 50.0


@dataclass
class Model:
    name: str
    model_type: str
    c_comp: dict                                  # column: farads, ordered by value as IBIS requires
    c_comp_corner: dict = None                    # column: farads, paired with the corners ([C Comp Corner])
    voltage_range: dict = None                    # column: volts
    temperature_range: dict = None                # column: Celsius
    pulldown: Table = None
    pullup: Table = None
    gnd_clamp: Table = None
    power_clamp: Table = None
    ramp: Ramp = None
    rising: list = field(default_factory=list)
    falling: list = field(default_factory=list)
    vinl: float = None
    vinh: float = None
    vmeas: float = None
    cref: float = None
    rref: float = None
    vref: float = None
    pullup_reference: dict = None
    pulldown_reference: dict = None
    gnd_clamp_reference: dict = None
    power_clamp_reference: dict = None
    polarity: str = None                          # Non-Inverting or Inverting
    enable: str = None                            # Active-High or Active-Low


@dataclass
class Pin:
    name: str
    signal: str
    model: str
    r_pin: float = None
    l_pin: float = None
    c_pin: float = None


@dataclass
class IbisFile:
    ibis_ver: str
    file_name: str
    component: str
    manufacturer: str
    models: dict                                  # name: Model
    pins: list = field(default_factory=list)
    package: dict = None                          # R_pkg, L_pkg, C_pkg: {column: value}
    file_rev: str = ""
    date: str = ""
    source: str = ""
    notes: str = ""
    disclaimer: str = ""
    copyright: str = ""
    path: str = None                              # where it was read from
    sha256: str = None                            # of the bytes that were parsed
