import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from iscorr import IscorrError, kit, netlist

OUTPUT_ONLY = ("sg13g2_IOPadOut4mA", "sg13g2_IOPadOut16mA", "sg13g2_IOPadOut30mA")
OUTPUT_PORTS = ["vss", "vdd", "iovss", "iovdd", "c2p", "pad"]
TRI_PORTS = ["vss", "vdd", "iovss", "iovdd", "c2p", "c2p_en", "pad"]


@pytest.fixture(scope="module")
def rendered():
    return netlist.render()


def instances(text, cell):
    return [line for line in text.splitlines() if line[:1].lower() == "x" and cell in line.split()]


def models(text):
    """{name: {parameter: value}} of the one-line diode models in a SPICE text."""
    found = {}
    for match in re.finditer(r"(?im)^\.model\s+(\w+)\s+d\s*\((.*)\)\s*$", text):
        pairs = re.sub(r"\s*=\s*", "=", match[2]).split()
        found[match[1].lower()] = dict(pair.lower().split("=") for pair in pairs)
    return found


def blocks(text):
    """{name: (ports, body lines)} of every subcircuit in a SPICE text."""
    found = {}
    for match in re.finditer(r"(?ims)^\.subckt\s+(\S+)\s+([^\n]*)\n(.*?)^\.ends", text):
        found[match[1]] = (match[2].split(), [line.split() for line in match[3].splitlines() if line.strip()])
    return found


# antenna diodes

def test_every_antenna_instance_is_renamed(rendered):
    source = kit.io_netlist().read_text()
    for cell in netlist.DIODES:
        assert instances(source, cell)
        assert instances(rendered, cell) == []
        assert len(instances(rendered, f"iscorr_{cell}")) == len(instances(source, cell))


def test_antenna_subcircuits_use_their_own_models(rendered):
    defined = blocks(rendered)
    own = models(rendered)
    for cell in netlist.DIODES:
        ports, body = defined[f"iscorr_{cell}"]
        assert ports == ["1", "2"]
        used = [words[3].lower() for words in body if words[0].lower().startswith("d")]
        assert len(used) == 3
        assert all(name.startswith("iscorr_") and name in own for name in used)


def test_working_models_drop_nbv_and_nothing_else(rendered):
    original = models((kit.models_folder() / "diodes.lib").read_text())
    own = {name.removeprefix("iscorr_"): values for name, values in models(rendered).items() if name.startswith("iscorr_")}
    assert len(own) == 6
    assert any("nbv" in original[name] for name in own)
    for name, values in own.items():
        assert "nbv" not in values
        assert values == {key: value for key, value in original[name].items() if key != "nbv"}


def test_dropping_tt_instead():
    original = models((kit.models_folder() / "diodes.lib").read_text())
    own = {name.removeprefix("iscorr_"): values for name, values in models(netlist.render("tt")).items() if name.startswith("iscorr_")}
    assert any("tt" in original[name] for name in own)
    for name, values in own.items():
        assert "tt" not in values
        assert values.get("nbv") == original[name].get("nbv")


# driver-off variants

def test_output_only_pads_have_an_off_variant(rendered):
    defined = blocks(rendered)
    for pad in OUTPUT_ONLY:
        ports, body = defined[netlist.off_name(pad)]
        assert ports == ["vss", "vdd", "iovss", "iovdd", "pad"]
        gates = {words[-1].split("_")[2][0]: words[-2] for words in body if "_Clamp_" in words[-1]}
        assert gates == {"N": "iovss", "P": "iovdd"}
        assert not any("GateLevelUpInv" in words[-1] for words in body)


def test_pads_with_an_enable_have_no_off_variant(rendered):
    defined = blocks(rendered)
    enabled = [pad for pad, ports in kit.pads().items() if "c2p_en" in ports]
    assert enabled
    assert not any(netlist.off_name(pad) in defined for pad in enabled)
    assert netlist.off_name("sg13g2_IOPadIn") not in defined


# stamp

def test_ensure_writes_netlist_and_stamp(tmp_path):
    target = netlist.ensure(tmp_path)
    assert target == tmp_path / "build" / "netlist" / "sg13g2_io.spi"
    assert target.read_text() == netlist.render()
    assert (target.parent / "sg13g2_io.stamp").read_text().strip() == netlist.fingerprint()


def test_ensure_keeps_a_planted_fault(tmp_path):
    target = netlist.ensure(tmp_path)
    planted = target.read_text().replace("w=4.4um", "w=2.2um", 1)
    assert planted != netlist.render()
    target.write_text(planted)
    netlist.ensure(tmp_path)
    assert target.read_text() == planted


def test_ensure_rewrites_a_stale_netlist(tmp_path):
    target = netlist.ensure(tmp_path)
    target.write_text(target.read_text().replace("w=4.4um", "w=2.2um", 1))
    (target.parent / "sg13g2_io.stamp").write_text("0" * 64 + "\n")
    netlist.ensure(tmp_path)
    assert target.read_text() == netlist.render()
    assert (target.parent / "sg13g2_io.stamp").read_text().strip() == netlist.fingerprint()


def test_fingerprint_follows_kit_and_generator(monkeypatch, tmp_path):
    copies = []
    for index, path in enumerate(netlist.sources()):
        copy = tmp_path / f"{index}_{path.name}"
        copy.write_bytes(path.read_bytes())
        copies.append(copy)
    monkeypatch.setattr(netlist, "sources", lambda: copies)
    first = netlist.fingerprint()
    for copy in copies:
        original = copy.read_bytes()
        copy.write_bytes(original + b"\n")
        assert netlist.fingerprint() != first
        copy.write_bytes(original)
    assert netlist.fingerprint() == first


def test_fingerprint_of_a_copy_in_another_folder(tmp_path):
    package = Path(netlist.__file__).resolve().parent
    printed = []
    for folder in (tmp_path / "one", tmp_path / "two" / "deeper"):
        shutil.copytree(package, folder / "iscorr", ignore=shutil.ignore_patterns("__pycache__"))
        done = subprocess.run([sys.executable, "-c", "from iscorr import netlist; print(netlist.__file__, netlist.fingerprint())"],
                              cwd=folder, env={**os.environ, "PYTHONPATH": str(folder)}, capture_output=True, text=True, check=True)
        printed.append(done.stdout.split())
    assert printed[0][0] != printed[1][0]
    assert printed[0][1] == printed[1][1] == netlist.fingerprint()


def contents(folder):
    return {path: path.read_bytes() for path in sorted(folder.rglob("*")) if path.is_file()}


def test_require_stops_on_a_missing_netlist(tmp_path):
    with pytest.raises(IscorrError, match="is missing; run iscorr extract first"):
        netlist.require(tmp_path)
    assert list(tmp_path.iterdir()) == []


def test_require_stops_on_a_stale_stamp(tmp_path):
    target = netlist.ensure(tmp_path)
    stamp = target.parent / "sg13g2_io.stamp"
    stamp.write_text("0" * 64 + "\n")
    before = contents(tmp_path)
    with pytest.raises(IscorrError, match="made from another kit or generator"):
        netlist.require(tmp_path)
    stamp.unlink()
    with pytest.raises(IscorrError, match="has no stamp"):
        netlist.require(tmp_path)
    before.pop(stamp)
    assert contents(tmp_path) == before


def test_require_passes_a_planted_fault(tmp_path):
    target = netlist.ensure(tmp_path)
    target.write_text(target.read_text().replace("w=4.4um", "w=2.2um", 1))
    assert netlist.require(tmp_path) == target
    assert "w=2.2um" in target.read_text()


# fixture

def test_fixture_of_an_output_only_pad():
    pad = "sg13g2_IOPadOut16mA"
    ports = " ".join(OUTPUT_PORTS)
    assert netlist.fixture(pad, OUTPUT_PORTS, "low") == (pad, ports, "vc2p c2p 0 0")
    assert netlist.fixture(pad, OUTPUT_PORTS, "high") == (pad, ports, "vc2p c2p 0 {vdd}")
    assert netlist.fixture(pad, OUTPUT_PORTS, "off") == ("sg13g2_IOPadOut16mA_off", "vss vdd iovss iovdd pad", "")


def test_fixture_of_a_three_state_pad():
    pad = "sg13g2_IOPadTriOut16mA"
    ports = " ".join(TRI_PORTS)
    assert netlist.fixture(pad, TRI_PORTS, "low") == (pad, ports, "vc2p c2p 0 0\nvc2p_en c2p_en 0 {vdd}")
    assert netlist.fixture(pad, TRI_PORTS, "high") == (pad, ports, "vc2p c2p 0 {vdd}\nvc2p_en c2p_en 0 {vdd}")
    assert netlist.fixture(pad, TRI_PORTS, "off") == (pad, ports, "vc2p c2p 0 0\nvc2p_en c2p_en 0 0")


def test_fixture_refuses_an_unknown_state():
    with pytest.raises(IscorrError, match="unknown driver state floating"):
        netlist.fixture("sg13g2_IOPadOut16mA", OUTPUT_PORTS, "floating")
