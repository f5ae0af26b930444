import os

import numpy as np
import pytest

from iscorr import cli, hazard, kit

VOLTS = np.arange(-40, 81) / 10

# planted differences of the working models against the kit's, in A at V: the worst relative one comes first for
# one pad and last for the other, and a larger one outside -3.6 V to 7.2 V must be passed over
PLANTED = {"sg13g2_IOPadOut4mA": {0.5: 1e-6, 7.0: 5e-6, 7.5: 1e-4},
           "sg13g2_IOPadOut16mA": {-3.9: 1e-4, 0.5: 0.2e-6, 7.0: 7e-6}}
WORST = {"sg13g2_IOPadOut4mA": (0.5, 1e-6), "sg13g2_IOPadOut16mA": (7.0, 7e-6)}


def slope(pad, corner):
    return 1e-3 * (1 + hazard.PADS.index(pad)) * (1 + list(kit.corners()).index(corner))


def clamp_stand_in(pad, corner_name, variant, root="."):
    assert pad in hazard.PADS and corner_name in kit.corners() and variant in ("kit", "nbv dropped")
    current = slope(pad, corner_name) * VOLTS
    if variant == "nbv dropped":
        for volts, amperes in PLANTED[pad].items():
            current[np.isclose(VOLTS, volts)] += amperes
    return {"v": VOLTS.copy(), "pad": current}


def edge_stand_in(pad, corner_name, variant, root="."):
    assert pad in hazard.PADS and corner_name in kit.corners() and variant in ("nbv dropped", "tt dropped")
    number = list(kit.corners()).index(corner_name)
    rising, falling = (400 + 10 * number) * 1e-12, (500 + 10 * number) * 1e-12
    if variant == "tt dropped":
        rising, falling = rising / (1 + 0.001 * (1 + number)), falling / (1 - 0.002)
    return {"rising": rising, "falling": falling}


def dying_clamp_stand_in(pad, corner_name, variant, root="."):
    if (pad, corner_name, variant) == ("sg13g2_IOPadOut16mA", "slow", "kit"):
        os._exit(4)
    return clamp_stand_in(pad, corner_name, variant, root)


def in_process(function, arguments, jobs, name):
    return [function(*each) for each in arguments]


def stand_ins(monkeypatch, tmp_path, clamp=clamp_stand_in):
    monkeypatch.chdir(tmp_path)
    drops = []
    monkeypatch.setattr(hazard, "variant_netlist", drops.append)
    monkeypatch.setattr(hazard, "clamp_job", clamp)
    monkeypatch.setattr(hazard, "edge_job", edge_stand_in)
    return drops


def rows(text, heading, count):
    lines = text.splitlines()
    start = next(number for number, line in enumerate(lines) if line.startswith(heading))
    return [line.split() for line in lines[start + 2:start + 2 + count]]


def test_hazard_prints_both_tables_with_their_rows(monkeypatch, tmp_path, capsys):
    drops = stand_ins(monkeypatch, tmp_path)
    monkeypatch.setattr(cli, "run_jobs", in_process)
    assert hazard.main([]) == 0
    assert sorted(drops, key=str) == [None, "nbv", "tt"]
    out = capsys.readouterr().out
    corners = list(kit.corners())

    clamps = rows(out, "DC clamp current with the driver off", 6)
    assert [row[:2] for row in clamps] == [[pad, corner] for pad in hazard.PADS for corner in corners]
    for pad, corner, largest, difference, _, relative, _, volts in clamps:
        at, amperes = WORST[pad]
        assert float(largest) == pytest.approx(slope(pad, corner) * 7.2 * 1e3, abs=5e-4)
        # both printed to three significant digits
        assert float(difference) == pytest.approx(amperes * 1e9, rel=5e-3)
        assert float(relative) == pytest.approx(amperes / (slope(pad, corner) * at) * 100, rel=5e-3)
        assert float(volts) == at

    edges = rows(out, "20 % to 80 % edge times into 50 ohm", 12)
    assert [row[:3] for row in edges] == [[pad, corner, edge] for pad in hazard.PADS for corner in corners for edge in ("rising", "falling")]
    for pad, corner, edge, first, second, difference in edges:
        number = corners.index(corner)
        expected = edge_stand_in(pad, corner, "nbv dropped")[edge] * 1e12
        assert float(first) == pytest.approx(expected, abs=0.005)
        assert float(difference) == pytest.approx(0.1 * (1 + number) if edge == "rising" else -0.2, abs=5e-5)
        assert float(second) == pytest.approx(edge_stand_in(pad, corner, "tt dropped")[edge] * 1e12, abs=0.005)


def test_hazard_names_a_job_whose_worker_dies_twice(monkeypatch, tmp_path, capsys):
    stand_ins(monkeypatch, tmp_path, dying_clamp_stand_in)
    monkeypatch.setattr(cli, "jobs_default", lambda: 2)
    assert hazard.main([]) == 2
    captured = capsys.readouterr()
    assert "DC clamp current" not in captured.out
    lines = captured.err.strip().splitlines()
    assert lines[:-1] == ["iscorr: the worker of sg13g2_IOPadOut16mA at slow, kit died with exit code 4, so the job runs again in a fresh worker"]
