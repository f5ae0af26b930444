import contextlib
import io
import multiprocessing
from pathlib import Path

import numpy as np
import pytest

from iscorr import cache, kit, netlist, testbench
from iscorr.spice import Session

PAD = "sg13g2_IOPadOut16mA"


def in_child(function, *arguments):
    # a fresh process for each session, since libngspice keeps global state
    with multiprocessing.get_context("spawn").Pool(1) as pool:
        return pool.apply(function, arguments)


def typ_bench(session, root):
    cells = Path(root) / "sg13g2_io.spi"
    cells.write_text(netlist.render())
    corner = kit.corner("typ")
    name, ports = kit.pad(PAD)
    return testbench.Bench(session, name, ports, corner, corner.header(), cells)


def rising_edge(bench, v_fixture):
    commands = [f"alter vfixture dc={v_fixture:g}", "alter @vc2p[pulse] = [ 0 1.2 0 1e-10 1e-10 1 2 ]", "tran 1e-11 3e-9 0 1e-11"]
    return bench.run("vt.sp", commands, ["time", "pad"], f"rising into {v_fixture:g} V", ports=" ".join(bench.ports),
                     edge="1e-10", enable="", r_fixture="50")["pad"]


def cache_sequence(root):
    root = Path(root)
    session = Session(root / "run", "cache: ", root)
    bench = typ_bench(session, root)
    found, runs = {}, []

    found["ground"] = rising_edge(bench, 0.0)
    runs.append(session.runs)
    entries = sorted((root / cache.FOLDER).rglob("*.npz"))

    found["iovdd"] = rising_edge(bench, 3.3)
    runs.append(session.runs)

    found["again"] = rising_edge(bench, 0.0)
    runs.append(session.runs)

    entries[0].write_bytes(b"not a numpy archive")
    found["rewritten"] = rising_edge(bench, 0.0)
    runs.append(session.runs)
    found["readable"] = cache.load(entries[0].stem, root) is not None
    return found, runs, len(entries)


@pytest.fixture(scope="module")
def sequence(tmp_path_factory):
    return in_child(cache_sequence, tmp_path_factory.mktemp("cache"))


def test_altered_source_value_is_simulated(sequence):
    found, runs, entries = sequence
    assert entries == 1
    assert runs[:2] == [1, 2]
    assert abs(found["ground"][0]) < 0.1
    assert found["iovdd"][0] > 1.0
    assert np.max(np.abs(found["iovdd"] - found["ground"])) > 1.0


def test_repeated_point_is_answered_from_the_cache(sequence):
    found, runs, _ = sequence
    assert runs[2] == runs[1]
    np.testing.assert_array_equal(found["again"], found["ground"])


def test_unreadable_entry_is_simulated_again(sequence):
    found, runs, _ = sequence
    assert runs[3] == runs[2] + 1
    np.testing.assert_allclose(found["rewritten"], found["ground"], rtol=0, atol=1e-9)
    assert found["readable"]


def test_key_changes_with_every_part():
    parts = ["deck", "alter vfixture dc=0", "tran 1e-11 3e-9", "pad", "typ"]
    first = cache.key(parts)
    assert cache.key(list(parts)) == first
    for index in range(len(parts)):
        changed = list(parts)
        changed[index] += " "
        assert cache.key(changed) != first
    assert cache.key(parts[:-1]) != first
    assert cache.key(["ab", "c"]) != cache.key(["a", "bc"])
    assert cache.key(list(reversed(parts))) != first


def test_store_and_load(tmp_path):
    vectors = {"time": np.linspace(0, 1e-9, 5), "pad": np.arange(5.0)}
    name = cache.key(["store"])
    cache.store(name, vectors, tmp_path)
    assert cache.entry(name, tmp_path).parent.name == name[:2]
    loaded = cache.load(name, tmp_path)
    assert loaded.keys() == vectors.keys()
    np.testing.assert_array_equal(loaded["pad"], vectors["pad"])
    assert cache.load(cache.key(["absent"]), tmp_path) is None
    assert not list(tmp_path.rglob("*.tmp"))


DIVIDER = "* divider\nv1 a 0 pulse(0 1 1n 1n 1n 5n 20n)\nr1 a b 1k\nr2 b 0 1k\n.end"


def damaged_entry(root, damage):
    """Runs a divider point, damages its cache entry and asks for the same point again."""
    root = Path(root)
    session = Session(root / "run", "cache: ", root)
    first = session.simulate(DIVIDER, ["tran 0.1n 10n"], ["time", "v(b)"], what="divider")
    path = next((root / cache.FOLDER).rglob("*.npz"))
    if damage == "unreadable":
        path.write_bytes(b"not a numpy archive")
    elif damage == "missing vector":
        np.savez(path, time=first["time"])
    else:
        np.savez(path, time=first["time"], **{"v(b)": first["v(b)"][:-1]})

    errors = io.StringIO()
    with contextlib.redirect_stderr(errors):
        again = session.simulate(DIVIDER, ["tran 0.1n 10n"], ["time", "v(b)"], what="divider")
    return first, again, session.runs, str(path), errors.getvalue()


REASONS = {
    "unreadable": "cannot be read",
    "missing vector": "lacks vector v(b)",
    "lengths": "holds vectors time, v(b) of different lengths",
}


@pytest.mark.parametrize("damage", REASONS)
def test_damaged_entry_is_named_and_simulated_again(tmp_path, damage):
    first, again, runs, path, errors = in_child(damaged_entry, tmp_path, damage)
    assert runs == 2
    assert errors == f"iscorr: cache entry {path} {REASONS[damage]}; simulated again\n"
    for vector in ("time", "v(b)"):
        np.testing.assert_array_equal(again[vector], first[vector])
    assert cache.load(Path(path).stem, tmp_path, ["time", "v(b)"]) is not None
