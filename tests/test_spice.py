import multiprocessing
from pathlib import Path

import pytest

from iscorr import extract, kit, netlist, spice
from iscorr.spice import Session, SimulationError

PAD = "sg13g2_IOPadOut16mA"
MISSING_CELL = "* deck with a missing cell\nv1 a 0 1\nx1 a 0 nosuch_cell\n.end"
DIVIDER = "* divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.end"


def in_child(function, *arguments):
    """Run a libngspice session in a fresh process: the library keeps global state."""
    with multiprocessing.get_context("spawn").Pool(1) as pool:
        return pool.apply(function, arguments)


def simulate(root, deck, commands, vectors, what):
    session = Session(Path(root) / "run", "spice test: ", root)
    return session.simulate(deck, commands, vectors, what=what)


def rising_edge(root, which):
    """A V-t run of the pad at typ with the working netlist or with the kit's own."""
    root = Path(root)
    session = Session(root / "run", "", root)
    if which == "kit":
        cells = kit.io_netlist()
    else:
        cells = root / "sg13g2_io.spi"
        cells.write_text(netlist.render())
    corner = kit.corner("typ")
    name, ports = kit.pad(PAD)
    bench = extract.Bench(session, name, ports, corner, corner.header(), cells)
    commands = ["alter vfixture dc=0", "alter @vc2p[pulse] = [ 0 1.2 0 1e-10 1e-10 1 2 ]", "tran 1e-11 5e-9 0 1e-11"]
    return bench.run("vt.sp", commands, ["time", "pad"], which, ports=" ".join(ports), edge="1e-10", enable="", r_fixture="50")


def test_ngspice_error_voids_the_run(tmp_path):
    with pytest.raises(SimulationError) as error:
        in_child(simulate, tmp_path, MISSING_CELL, ["op"], ["v(a)"], "deck with a missing cell")
    assert str(error.value).startswith("spice test: deck with a missing cell: ngspice: ")
    assert "unknown subckt" in str(error.value)
    assert not list(tmp_path.rglob("*.npz"))


def test_good_deck_is_stored(tmp_path):
    found = in_child(simulate, tmp_path, DIVIDER, ["op"], ["v(b)"], "divider")
    assert found["v(b)"][0] == pytest.approx(0.5, abs=1e-9)
    assert len(list(tmp_path.rglob("*.npz"))) == 1


def test_nan_is_refused(tmp_path):
    with pytest.raises(SimulationError, match="vector bad holds NaN or inf"):
        in_child(simulate, tmp_path, DIVIDER, ["op", "let bad = v(b) * 1e308 * 10 * 0"], ["bad"], "nan")
    assert not list(tmp_path.rglob("*.npz"))


def test_missing_vector_is_refused(tmp_path):
    with pytest.raises(SimulationError, match="ngspice wrote no vector v\\(nowhere\\)"):
        in_child(simulate, tmp_path, DIVIDER, ["op"], ["v(nowhere)"], "missing vector")


def test_deck_with_a_relative_include_is_refused():
    with pytest.raises(spice.IscorrError, match="decks use absolute paths"):
        spice.expand_deck("* relative\n.include cells.spi\n.end")


def project_copy(root, cells, network):
    """A deck that includes a cell file, which includes a network file in turn, all under root."""
    root.mkdir(parents=True)
    (root / "network.spi").write_text(network)
    (root / "cells.spi").write_text(f"{cells}\n.include network.spi\n")
    return f"* deck\n.include {root / 'cells.spi'}\nx1 a 0 cell\n.end"


def test_key_text_follows_content_not_folder(tmp_path):
    first = project_copy(tmp_path / "one", ".subckt cell a b\nr1 a b 1k\n.ends", "r9 a 0 1")
    second = project_copy(tmp_path / "two" / "deeper", ".subckt cell a b\nr1 a b 1k\n.ends", "r9 a 0 1")
    assert first != second
    assert spice.expand_deck(first) == spice.expand_deck(second)


def test_key_text_changes_with_an_included_file(tmp_path):
    sound = project_copy(tmp_path / "sound", ".subckt cell a b\nr1 a b 1k\n.ends", "r9 a 0 1")
    patched = project_copy(tmp_path / "patched", ".subckt cell a b\nr1 a b 2k\n.ends", "r9 a 0 1")
    nested = project_copy(tmp_path / "nested", ".subckt cell a b\nr1 a b 1k\n.ends", "r9 a 0 2")
    keys = {spice.expand_deck(deck) for deck in (sound, patched, nested)}
    assert len(keys) == 3


def test_missing_nested_include_is_refused(tmp_path):
    deck = project_copy(tmp_path / "copy", ".subckt cell a b\nr1 a b 1k\n.ends", "r9 a 0 1")
    (tmp_path / "copy" / "network.spi").unlink()
    with pytest.raises(spice.IscorrError, match="cells.spi includes network.spi, which does not exist"):
        spice.expand_deck(deck)


# The kit's antenna diode models stop a pad transient in ngspice-45. When this test fails, the kit's models
# converge and the iscorr_ copies in the working netlist can go.
def test_kit_antenna_diodes_still_stop_a_pad_transient(tmp_path):
    with pytest.raises(SimulationError, match="Timestep too small"):
        in_child(rising_edge, tmp_path / "kit", "kit")
    found = in_child(rising_edge, tmp_path / "working", "working")
    assert found["time"][-1] == pytest.approx(5e-9, rel=1e-9, abs=0)
    assert found["pad"][-1] > 0.5
