import math

import pytest

from iscorr import IscorrError, check, cli, extract, kit, networks, playback
from iscorr.ibis import parser, writer
from test_assemble import CCOMP, CORNERS, PAD, assembled

FF = 1e-15
REASON = "fall error 9.72 % on terminated_line against the 5 % bound (iscorr check build/ibis/full/x.ibs --corner fast); the max column is NA"
STUDY = {"typ/load_100r_5p/fall": "fall error +7.68 % against the 5 % bound; cause: saturation",
         "fast/pullup_iovdd/rise": "rise error -12.30 % against the 5 % bound; cause: saturation"}


def written(tmp_path, missed, study=STUDY):
    model, _ = assembled()
    kept = extract.without_columns(model, list(missed))
    path = writer.write(cli.component(PAD, kept, list(CORNERS.values()), missed, study, {}), tmp_path / kit.file_name(PAD))
    return parser.parse(path), path


def test_left_out_corner_leaves_its_c_comp_out(tmp_path):
    component, _ = written(tmp_path, {"max": REASON})
    model = component.models[PAD]
    assert model.c_comp["typ"] == pytest.approx(CCOMP["typ"], rel=1e-5, abs=0)
    assert model.c_comp["min"] == pytest.approx(CCOMP["typ"], rel=1e-5, abs=0)
    assert model.c_comp["max"] == pytest.approx(CCOMP["slow"], rel=1e-5, abs=0)
    assert math.isnan(model.c_comp_corner["max"])
    assert model.c_comp_corner["min"] == pytest.approx(CCOMP["slow"], rel=1e-5, abs=0)
    assert not check.has_column(model, "max")
    assert check.ccomp_for_corner(model, "max", None)[0] == pytest.approx(CCOMP["typ"], rel=1e-5, abs=0)


def test_left_out_slow_corner_orders_from_typ_and_fast(tmp_path):
    component, _ = written(tmp_path, {"min": REASON})
    model = component.models[PAD]
    assert (model.c_comp["min"], model.c_comp["max"]) == (pytest.approx(CCOMP["fast"], rel=1e-5, abs=0),
                                                          pytest.approx(CCOMP["typ"], rel=1e-5, abs=0))


def test_notes_state_the_na_column_the_form_and_the_study(tmp_path):
    component, _ = written(tmp_path, {"max": REASON})
    notes = " ".join(component.notes.split())
    assert "The max column is NA because its corner misses a bound of the check (fall error 9.72 % on terminated_line against the 5 % bound)" in notes
    assert "readers fall back to typ there" in notes
    assert f"on the {len(networks.networks())} networks of the specification's form" in notes
    assert "the worst error of the termination study is rise -12.30 % on pullup_iovdd at the fast corner" in notes


def test_notes_without_study_misses(tmp_path):
    component, _ = written(tmp_path, {}, {})
    notes = " ".join(component.notes.split())
    assert "NA" not in notes
    assert "No termination study miss of this pad stands open" in notes


def test_study_row_without_its_error_is_refused(tmp_path):
    with pytest.raises(IscorrError, match="states no error"):
        written(tmp_path, {}, {"typ/load_150r/fall": "fall misses the bound"})


def missed_row(metric, value, network, corner):
    return (f"{metric} error {value} on {network} against the 5 % bound (iscorr check build/ibis/full/x.ibs --corner {corner}); "
            "cause not studied at this point")


def files_of(tmp_path, left_out):
    model, _ = assembled()
    path, _ = cli.write_files(PAD, model, list(CORNERS.values()), left_out, {}, tmp_path)
    full = tmp_path / "full" / kit.file_name(PAD)
    return path, (" ".join(parser.parse(full).notes.split()) if full.exists() else None)


def test_full_file_of_a_pad_missed_at_every_corner_says_it_is_not_signed_off(tmp_path):
    left_out = {"typ": missed_row("fall", "-7.53 %", "r0_z30_td50p_c0p5", "typ"),
                "fast": missed_row("fall", "-6.52 %", "r0_z30_td50p_c0p5", "fast"),
                "slow": missed_row("fall", "-8.24 %", "r0_z30_td50p_c0p5", "slow")}
    path, notes = files_of(tmp_path, left_out)
    assert path == tmp_path / "full" / kit.file_name(PAD)
    assert not (tmp_path / kit.file_name(PAD)).exists()
    assert ("This model misses the specification's accuracy bound and is not signed off: fall error -7.53 % on "
            "r0_z30_td50p_c0p5 at typ, -8.24 % at slow, -6.52 % at fast.") in notes
    assert f"Correlated by iscorr check on the {len(networks.networks())} networks of the specification's form" in notes


def test_full_file_names_each_metric_and_network_that_differs(tmp_path):
    left_out = {"fast": missed_row("high", "+21.40 mV", "r60_z60_td50p_c20", "fast"),
                "slow": missed_row("rise", "+6.10 %", "r0_z30_td50p_c0p5", "slow")}
    _, notes = files_of(tmp_path, left_out)
    assert ("not signed off: rise error +6.10 % on r0_z30_td50p_c0p5 at slow, high error +21.40 mV on "
            "r60_z60_td50p_c20 at fast.") in notes


def test_full_file_kept_for_a_missed_column_says_it_is_not_signed_off_and_the_written_file_does_not(tmp_path):
    path, notes = files_of(tmp_path, {"fast": REASON})
    assert path == tmp_path / kit.file_name(PAD)
    assert "not signed off: fall error +9.72 % on terminated_line at fast." in notes
    written = " ".join(parser.parse(path).notes.split())
    assert "not signed off" not in written
    assert "The max column is NA" in written


def test_file_of_a_pad_without_a_missed_corner_is_written_whole_with_no_full_file(tmp_path):
    path, notes = files_of(tmp_path, {})
    assert path == tmp_path / kit.file_name(PAD)
    assert notes is None
    assert "not signed off" not in parser.parse(path).notes


def test_missed_corner_row_without_its_error_is_refused(tmp_path):
    with pytest.raises(IscorrError, match=f"the pending row of {PAD} at slow states no error"):
        files_of(tmp_path, {"slow": "misses the 5 % bound on r0_z30_td50p_c0p5"})


def test_left_out_column_plays_back_typ(tmp_path):
    component, _ = written(tmp_path, {"max": REASON})
    model = component.models[PAD]
    fast = playback.column(model, "max", 1e-13)
    typ = playback.column(model, "typ", 1e-13)
    assert fast.vcc == typ.vcc
    assert (fast.pulldown[1] == typ.pulldown[1]).all()


def test_pending_reasons_of_a_pad(tmp_path):
    path = tmp_path / "pending"
    path.write_text(f"iscorr-plan:corners:{PAD}/fast   {REASON}\n"
                    f"iscorr-plan:terminations:{PAD}/typ/load_150r/fall   fall error +6.05 % against the 5 % bound\n"
                    "iscorr-plan:terminations:sg13g2_IOPadOut16mA/typ/load_150r/fall   fall error +7.00 % against the 5 % bound\n")
    assert kit.pending_reasons(PAD, "corners", path) == {"fast": REASON}
    assert kit.pending_reasons(PAD, "terminations", path) == {"typ/load_150r/fall": "fall error +6.05 % against the 5 % bound"}
    assert kit.pending_reasons(PAD, "corners", tmp_path / "absent") == {}


def test_pending_reasons_of_a_list_that_is_not_utf8_fail_in_one_line(tmp_path):
    path = tmp_path / "pending"
    path.write_bytes(f"iscorr-plan:corners:{PAD}/fast   {REASON}\n".encode() + b"iscorr-plan:pads:x   caf\xe9 pad not built yet\n")
    with pytest.raises(IscorrError) as caught:
        kit.pending_reasons(PAD, "corners", path)
    assert str(caught.value) == f"the pending list {path} is not UTF-8 text: byte 0xe9 on line 2"
