import json
import shutil
import subprocess

import pytest

from iscorr import IscorrError, kit, pending, results, spice

PAD = "sg13g2_IOPadOut4mA"
NETLIST = "build/netlist/sg13g2_io.spi"
FILES = {
    "iscorr/check.py": "FIRST_HALF = 20e-9\n",
    "iscorr/ibis/parser.py": "KEYWORDS = ('[IBIS Ver]',)\n",
    "decks/playback_transistor.sp": "* transistor pad on a network\n$header\n.include $netlist\n",
    "tests/cases/short_trace.cir": ".subckt network pad probe\nT1 pad 0 probe 0 z0=50 td=10p\nC1 probe 0 1p\n.ends\n",
    "tests/cases/terminations/load_150r.cir": ".subckt network pad probe\nR1 pad probe 1\nR2 probe 0 150\n.ends\n",
    NETLIST: "* stand-in for the working netlist\n.subckt sg13g2_IOPadOut4mA pad\n.ends\n",
    "build/ibis/sg13g2_iopadout4ma.ibs": "[IBIS Ver] 7.0\n",
}


def project(folder):
    for name, text in FILES.items():
        (folder / name).parent.mkdir(parents=True, exist_ok=True)
        (folder / name).write_text(text)
    return folder


@pytest.fixture
def here(monkeypatch, tmp_path):
    """A small project in tmp_path, run from its own root."""
    monkeypatch.setattr(kit, "ROOT", tmp_path)
    return project(tmp_path)


def digest_of(monkeypatch, root, *arguments, **options):
    monkeypatch.setattr(kit, "ROOT", root)
    return results.method_digest(root, *arguments, **options)


def ibis_file(root):
    return root / "build" / "ibis" / kit.file_name(PAD)


def store_study(root, method, fall=5.71):
    folder = root / "build" / "results" / PAD / "typ"
    folder.mkdir(parents=True, exist_ok=True)
    record = {"file_sha256": results.file_digest(ibis_file(root)), "study_misses": [["load_150r", "fall", fall]], "study": []}
    if method is not None:
        record["method_sha256"] = method
    (folder / "study.json").write_text(json.dumps(record))


def refuse_runs(monkeypatch):
    def run(*arguments, **options):
        raise AssertionError("no check should run")

    monkeypatch.setattr(pending.subprocess, "run", run)


def rerun(monkeypatch, root, stores=True):
    """Stands in for the check that the audit runs, storing the study by the method of this project."""
    calls = []

    def run(command, **options):
        calls.append(command)
        if stores:
            store_study(root, results.method_digest(root, "typ"), fall=6.02)
        return subprocess.CompletedProcess(command, 1, "", "")

    monkeypatch.setattr(pending.subprocess, "run", run)
    return calls


def change_one_byte(path):
    data = bytearray(path.read_bytes())
    data[0] ^= 1
    path.write_bytes(bytes(data))


# read or run again

def test_a_part_stored_by_the_same_method_is_read(monkeypatch, here):
    store_study(here, results.method_digest(here, "typ"))
    refuse_runs(monkeypatch)
    assert pending.results(PAD, "typ", set(), here)["study_misses"] == [["load_150r", "fall", 5.71]]


@pytest.mark.parametrize("name", ["iscorr/check.py", "iscorr/ibis/parser.py", "decks/playback_transistor.sp",
                                  "tests/cases/short_trace.cir", "tests/cases/terminations/load_150r.cir", NETLIST])
def test_one_byte_changed_after_the_store_runs_the_check_again(monkeypatch, here, name):
    store_study(here, results.method_digest(here, "typ"))
    change_one_byte(here / name)
    calls = rerun(monkeypatch, here)
    assert pending.results(PAD, "typ", set(), here)["study_misses"] == [["load_150r", "fall", 6.02]]
    assert len(calls) == 1


def test_a_deck_added_after_the_store_runs_the_check_again(monkeypatch, here):
    store_study(here, results.method_digest(here, "typ"))
    (here / "decks" / "vt.sp").write_text("* vt\n")
    calls = rerun(monkeypatch, here)
    pending.results(PAD, "typ", set(), here)
    assert len(calls) == 1


def test_another_netlist_text_runs_the_check_again(monkeypatch, here):
    store_study(here, results.method_digest(here, "typ"))
    (here / NETLIST).write_text("* another working netlist\n.subckt sg13g2_IOPadOut4mA pad iovdd\n.ends\n")
    calls = rerun(monkeypatch, here)
    assert pending.results(PAD, "typ", set(), here)["study_misses"] == [["load_150r", "fall", 6.02]]
    assert len(calls) == 1


def test_a_part_without_a_method_digest_runs_the_check_again(monkeypatch, here):
    store_study(here, None)
    calls = rerun(monkeypatch, here)
    assert pending.results(PAD, "typ", set(), here)["study_misses"] == [["load_150r", "fall", 6.02]]
    assert len(calls) == 1


@pytest.mark.parametrize("order", ["first in second", "second in first"])
def test_unequal_method_digests_run_the_check_again_in_both_orders(monkeypatch, tmp_path, order):
    first, second = project(tmp_path / "first"), project(tmp_path / "second")
    change_one_byte(second / "decks" / "playback_transistor.sp")
    digests = {"first": digest_of(monkeypatch, first, "typ"), "second": digest_of(monkeypatch, second, "typ")}
    assert digests["first"] != digests["second"]
    stored, audited = order.split(" in ")
    root = tmp_path / audited
    monkeypatch.setattr(kit, "ROOT", root)
    store_study(root, digests[stored])
    calls = rerun(monkeypatch, root)
    pending.results(PAD, "typ", set(), root)
    assert len(calls) == 1


@pytest.mark.parametrize("text", ["{ not json", "[1, 2]", '{"file_sha256": null, "method_sha256": null}'])
def test_a_garbled_stored_part_that_the_check_does_not_replace_fails(monkeypatch, here, text):
    folder = here / "build" / "results" / PAD / "typ"
    folder.mkdir(parents=True)
    (folder / "study.json").write_text(text)
    rerun(monkeypatch, here, stores=False)
    with pytest.raises(IscorrError, match="stored no result"):
        pending.results(PAD, "typ", set(), here)


def test_a_missing_working_netlist_fails(monkeypatch, here):
    store_study(here, results.method_digest(here, "typ"))
    (here / NETLIST).unlink()
    refuse_runs(monkeypatch)
    with pytest.raises(IscorrError, match="working netlist .* is missing"):
        pending.results(PAD, "typ", set(), here)


def test_an_unknown_corner_has_no_digest(here):
    with pytest.raises(IscorrError, match="unknown corner typical"):
        results.method_digest(here, "typical")


# what the digest holds

def test_a_copy_in_another_folder_has_the_same_digest(monkeypatch, tmp_path):
    root = project(tmp_path / "first")
    shutil.copytree(root, tmp_path / "second")
    assert digest_of(monkeypatch, tmp_path / "second", "typ") == digest_of(monkeypatch, root, "typ")


def test_the_code_and_decks_are_read_where_the_package_runs(monkeypatch, tmp_path):
    package, folder = project(tmp_path / "package"), project(tmp_path / "folder")
    monkeypatch.setattr(kit, "ROOT", package)
    before = results.method_digest(folder, "typ")
    change_one_byte(folder / "decks" / "playback_transistor.sp")
    assert results.method_digest(folder, "typ") == before
    change_one_byte(package / "decks" / "playback_transistor.sp")
    assert results.method_digest(folder, "typ") != before


def test_the_header_counts_with_the_files_it_includes(tmp_path, here):
    included = tmp_path / "models.lib"
    included.write_text(".param extra=1\n")
    header = kit.corner("typ").header() + f".include {included}\n"
    before = results.method_digest(here, "typ", header=header)
    assert before != results.method_digest(here, "typ")
    change_one_byte(included)
    assert results.method_digest(here, "typ", header=header) != before


def test_the_ngspice_library_and_the_osdi_files_count(monkeypatch, tmp_path, here):
    library, osdi = tmp_path / "libngspice.so.0", tmp_path / "psp103.osdi"
    library.write_bytes(b"\x7fELF library")
    osdi.write_bytes(b"\x7fELF osdi")
    monkeypatch.setattr(spice, "library_path", lambda: library)
    monkeypatch.setattr(kit, "osdi_files", lambda: [osdi])
    before = results.method_digest(here, "typ")
    change_one_byte(library)
    after_library = results.method_digest(here, "typ")
    change_one_byte(osdi)
    assert len({before, after_library, results.method_digest(here, "typ")}) == 3


def test_given_networks_count_in_place_of_the_gate(tmp_path, here):
    gate = sorted((here / "tests" / "cases").glob("*.cir"))
    assert results.method_digest(here, "typ", networks=gate) == results.method_digest(here, "typ")
    other = tmp_path / "other" / "short_trace.cir"
    other.parent.mkdir()
    other.write_text(FILES["tests/cases/short_trace.cir"].replace("td=10p", "td=20p"))
    assert results.method_digest(here, "typ", networks=[other]) != results.method_digest(here, "typ")


# store

RESULT = {"pad": PAD, "corner": "typ", "column": "typ", "pairing": "[C Comp Corner]", "method": "two waveforms", "study": []}


def stamped(root, given=None, bounds=None):
    """The digests of a check of the small project's file, taken as a check takes them before its jobs start."""
    return results.stamp(ibis_file(root), results.file_digest(ibis_file(root)), root, "typ", bounds, given)


def test_store_writes_the_digest_that_the_audit_reads(monkeypatch, here):
    results.store(dict(RESULT), stamped(here), {}, 1, here)
    record = json.loads((here / "build" / "results" / PAD / "typ" / "study.json").read_text())
    assert record["method_sha256"] == results.method_digest(here, "typ")
    refuse_runs(monkeypatch)
    assert pending.results(PAD, "typ", set(), here)["study_misses"] == []


def test_a_signoff_cells_file_counts_by_its_text(monkeypatch, tmp_path, here):
    cells = tmp_path / "signoff" / "cells.spice"
    cells.parent.mkdir()
    cells.write_text(FILES[NETLIST])
    results.store(dict(RESULT), stamped(here, (kit.corner("typ").header(), str(cells))), {}, 1, here)
    refuse_runs(monkeypatch)
    pending.results(PAD, "typ", set(), here)

    change_one_byte(cells)
    results.store(dict(RESULT), stamped(here, (kit.corner("typ").header(), str(cells))), {}, 1, here)
    calls = rerun(monkeypatch, here)
    pending.results(PAD, "typ", set(), here)
    assert len(calls) == 1


def test_a_signoff_header_of_other_text_runs_the_check_again(monkeypatch, here):
    header = "* typ\n" + kit.corner("typ").header()
    results.store(dict(RESULT), stamped(here, (header, str(here / NETLIST))), {}, 1, here)
    calls = rerun(monkeypatch, here)
    pending.results(PAD, "typ", set(), here)
    assert len(calls) == 1


# bounds

BOUNDS = kit.bounds()


def bounds_with_rise(limit):
    return BOUNDS | {"rise_error_pct": (None, limit)}


@pytest.mark.parametrize("judged, audited", [(4, 5), (5, 4)])
def test_a_part_judged_under_other_bounds_runs_the_check_again(monkeypatch, here, judged, audited):
    results.store(dict(RESULT), stamped(here, bounds=bounds_with_rise(judged)), bounds_with_rise(judged), 1, here)
    monkeypatch.setattr(kit, "bounds", lambda *arguments: bounds_with_rise(audited))
    calls = rerun(monkeypatch, here)
    assert pending.results(PAD, "typ", set(), here)["study_misses"] == [["load_150r", "fall", 6.02]]
    assert len(calls) == 1


def test_a_part_judged_under_the_bounds_in_force_is_read(monkeypatch, here):
    results.store(dict(RESULT), stamped(here, bounds=bounds_with_rise(5)), bounds_with_rise(5), 1, here)
    monkeypatch.setattr(kit, "bounds", lambda *arguments: bounds_with_rise(5))
    refuse_runs(monkeypatch)
    assert pending.results(PAD, "typ", set(), here)["study_misses"] == []
