import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
FOLDER = Path(__file__).parent / "mutants"
COPIED = ("iscorr", "tests", "decks", "signoff", "pyproject.toml")
MUTANTS = {
    "ccomp_mean_doubled", "ccomp_rank_reversed", "ccomp_typ_always", "ccomp_ramp_doubled",
    "solve_two_ccomp_dropped", "solve_two_ccomp_sign", "solve_one_ccomp_dropped", "solve_one_ccomp_sign",
    "column_min_for_max", "assemble_min_for_max", "iv_midpoints_iovdd_dropped", "line_delay_last",
    "iv_error_last", "cache_entry_trusted", "c_comp_bounds_without_typ", "hazard_edge_arguments_swapped", "check_failure_dropped",
    "corner_line_pad_name", "vt_error_doubled", "profile_coarse_inside_span", "partner_whole_tolerance", "line_circuit_kept",
    "stray_check_dropped", "settle_earlier_edge", "pending_checks_in_turn", "stimulus_not_altered",
    "pending_bad_row_exits_0", "component_one_model_refused", "component_two_models_taken", "window_end_names_run_start",
    "place_one_row_past_limit", "place_required_points_at_limit_refused", "check_ensures_every_netlist",
    "check_rewrites_working_netlist", "reference_level_doubled", "model_charged_without_transistor",
    "digest_without_bounds", "stuck_session_simulation_error",
}


def header(path):
    lines = path.read_text().splitlines()
    if len(lines) < 3 or not lines[0].startswith("Deliberate test bug: ") or not lines[1].startswith("Killed by: "):
        raise AssertionError(f"{path.name} must open with 'Deliberate test bug:' and 'Killed by:' lines")
    return lines[1].removeprefix("Killed by: ").split()


def test_the_list_of_mutants_is_fixed():
    assert {path.stem for path in FOLDER.glob("*.patch")} == MUTANTS


@pytest.mark.parametrize("name", sorted(MUTANTS))
def test_mutant_is_killed(name, tmp_path):
    patch = FOLDER / f"{name}.patch"
    killers = header(patch)
    assert killers, f"{patch.name} names no test"
    copy = tmp_path / "copy"
    copy.mkdir()
    for part in COPIED:
        source = ROOT / part
        if source.is_dir():
            shutil.copytree(source, copy / part, ignore=shutil.ignore_patterns("__pycache__", "mutants"))
        else:
            shutil.copy2(source, copy / part)

    applied = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(patch)], cwd=copy, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr

    # exit 1 is a failed test; a collection or usage error (2 to 5) is no catch
    finished = subprocess.run([sys.executable, "-m", "pytest", "-q", "-x", "-p", "no:cacheprovider", *killers], cwd=copy,
                              env={**os.environ, "PYTHONPATH": str(copy)}, capture_output=True, text=True, timeout=600)
    assert finished.returncode == 1, finished.stdout[-3000:] + finished.stderr[-2000:]
