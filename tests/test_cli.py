import os
import re
import subprocess
import sys
from pathlib import Path


from iscorr import kit

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"


def iscorr(folder, *arguments):
    """The command as a user runs it, in a scratch folder so that nothing lands in the work tree."""
    environment = {**os.environ, "PYTHONPATH": str(ROOT)}
    return subprocess.run([sys.executable, "-m", "iscorr", *arguments], cwd=folder, env=environment,
                          capture_output=True, text=True, timeout=60)


def one_line(finished):
    lines = finished.stderr.strip().splitlines()
    assert len(lines) == 1, finished.stderr
    return lines[0]


def kit_pad_file(folder):
    """The hand-written parser case with its model named after a kit pad."""
    text = (CASES / "ibis" / "handwritten.ibs").read_text()
    path = folder / "handwritten.ibs"
    path.write_text(re.sub(r"\bout4ma\b", "sg13g2_IOPadOut4mA", text))
    return path


def test_unknown_pad_lists_the_kit_pads(tmp_path):
    finished = iscorr(tmp_path, "extract", "--pad", "nokit_pad")
    assert finished.returncode == 2
    line = one_line(finished)
    assert line.startswith("iscorr: unknown pad nokit_pad; the kit's pads are ")
    assert all(pad in line for pad in kit.pads())
    assert list(tmp_path.iterdir()) == []


def test_unknown_corner_lists_the_corners(tmp_path):
    finished = iscorr(tmp_path, "extract", "--pad", "sg13g2_IOPadOut16mA", "--corner", "typ,tt")
    assert finished.returncode == 2
    assert one_line(finished) == "iscorr: unknown corner tt; the corners are typ, slow, fast"
    assert list(tmp_path.iterdir()) == []


def test_pad_not_built_yet(tmp_path):
    finished = iscorr(tmp_path, "extract", "--pad", "sg13g2_IOPadOut30mA")
    assert finished.returncode == 2
    assert "iscorr models sg13g2_IOPadOut4mA, sg13g2_IOPadOut16mA" in one_line(finished)


def test_check_of_a_missing_file(tmp_path):
    finished = iscorr(tmp_path, "check", "absent.ibs")
    assert finished.returncode == 2
    assert one_line(finished) == "iscorr: no IBIS file absent.ibs"


def test_check_with_a_network_lacking_the_subcircuit(tmp_path):
    path = kit_pad_file(tmp_path)
    network = CASES / "bad" / "no_network.cir"
    finished = iscorr(tmp_path, "check", path.name, "--net", str(network))
    assert finished.returncode == 2
    assert one_line(finished) == f"iscorr: the network file {network} has no subcircuit 'network pad probe'"


def test_check_without_a_working_netlist(tmp_path):
    path = kit_pad_file(tmp_path)
    finished = iscorr(tmp_path, "check", path.name, "--net", str(CASES / "lumped_load.cir"))
    assert finished.returncode == 2
    assert "run iscorr extract first" in one_line(finished)
    assert not (tmp_path / "build").exists()


NOT_BUILT = (["export"], ["report"], ["check", "absent.ibs", "--pkg", "on"])


def test_commands_not_built_yet(tmp_path):
    for arguments in NOT_BUILT:
        finished = iscorr(tmp_path, *arguments)
        assert finished.returncode != 0
        assert "not built yet" in one_line(finished)


def test_not_built_message_names_its_pending_row(tmp_path):
    rows = {line.split()[0] for line in (ROOT / "signoff" / "pending").read_text().splitlines()
            if line.strip() and not line.startswith("#")}
    for arguments in NOT_BUILT:
        assert one_line(iscorr(tmp_path, *arguments)).split()[-1] in rows
