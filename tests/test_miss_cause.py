import importlib.util
import math

import pytest

from iscorr import IscorrError, checkpoint, kit
from iscorr.spice import SimulationError

SPEC = importlib.util.spec_from_file_location("miss_cause", kit.ROOT / "bench" / "miss_cause.py")
cause = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(cause)

PS = 1e-12
POINT = cause.MissPoint("sg13g2_IOPadOut16mA", "fast", "load_100r_5p", "fall")
STUDY_REASON = ("fall error +9.11 % against the 5 % bound; cause: the two-table form scales the full-drive pull-down table, "
                "while the pad's partly-on NMOS saturates on a load with a DC path (reference manual, section Termination study)")
CORNER_REASON = ("fall error -7.53 % on r0_z30_td50p_c0p5 against the 5 % bound (iscorr check build/ibis/full/sg13g2_iopadout16ma.ibs "
                 "--corner typ); a miss at typ leaves the whole pad out of the written files and of the sign-off configuration")


def record(fall, fall_pct, failure="", ill_posed=None):
    errors = dict.fromkeys(checkpoint.ERROR_KEYS.values(), 0.0) | {"fall_pct": fall_pct}
    transistor = {"high": 3.3, "low": 0.0, "rise": 1000 * PS, "fall": fall, "duty": 0.5}
    return {"half": 20e-9, "step": 1.86 * PS, "failure": failure, "errors": errors, "transistor": transistor,
            "ill_posed": ill_posed or {}}


# split of the row's error

def test_split_of_stand_in_figures():
    found = cause.split("fall", record(1000 * PS, 9.11), record(1002 * PS, 7.25))
    assert found["row"] == pytest.approx(9.11, rel=0, abs=1e-12)
    assert found["stage"] == pytest.approx(0.2, rel=0, abs=1e-9)
    assert found["two_table"] == pytest.approx(7.25, rel=0, abs=1e-12)
    assert found["gates"] == pytest.approx(1.86, rel=0, abs=1e-12)
    assert found["dominant"] == "two_table"
    assert "reason" not in found


@pytest.mark.parametrize("row, two_table, dominant", [(9.0, 7.0, "two_table"), (9.0, 2.0, "gates"),
                                                      (-6.0, 3.0, "gates"), (-6.0, -4.0, "two_table")])
def test_the_larger_part_dominates_in_either_order(row, two_table, dominant):
    found = cause.split("fall", record(1000 * PS, row), record(1000 * PS, two_table))
    assert found["dominant"] == dominant
    assert found["two_table"] + found["gates"] == pytest.approx(row, rel=0, abs=1e-12)


def test_validation_limit_is_the_reference_convergence_rule():
    assert cause.VALIDATION_LIMIT == pytest.approx(0.5, rel=0, abs=1e-12)


@pytest.mark.parametrize("stage_fall", [1005.01 * PS, 994.99 * PS], ids=["slower", "faster"])
def test_stage_just_past_the_limit_gives_no_split(stage_fall):
    found = cause.split("fall", record(1000 * PS, 9.11), record(stage_fall, 7.25))
    assert abs(found["stage"]) == pytest.approx(0.501, rel=0, abs=1e-9)
    assert "beyond the 0.5 % limit" in found["reason"]
    assert "two_table" not in found and "gates" not in found


def test_stage_just_inside_the_limit_is_split():
    found = cause.split("fall", record(1000 * PS, 9.11), record(1004.99 * PS, 7.25))
    assert found["stage"] == pytest.approx(0.499, rel=0, abs=1e-9)
    assert found["gates"] == pytest.approx(1.86, rel=0, abs=1e-12)


@pytest.mark.parametrize("row, stage, words", [
    (record(1000 * PS, math.nan, failure="model deck: Timestep too small"), record(1000 * PS, 7.0), "model as written cannot be measured"),
    (record(1000 * PS, 9.0, ill_posed={"fall": ["crossed twice"]}), record(1000 * PS, 7.0), "pad's fall time is ill-posed"),
    (record(1000 * PS, 9.0), record(1000 * PS, 7.0, ill_posed={"fall": ["crossed twice"]}), "stage driven by the recorded gates is ill-posed"),
    (record(1000 * PS, 9.0), record(1000 * PS, math.nan, failure="model: no solve"), "model of the stage cannot be measured"),
])
def test_a_point_that_cannot_be_split_says_why(row, stage, words):
    found = cause.split("fall", row, stage)
    assert words in found["reason"]
    assert "gates" not in found


def test_a_record_without_its_figures_fails():
    stage = record(1000 * PS, 7.0)
    del stage["transistor"]
    with pytest.raises(cause.CauseError, match="the stage holds no transistor fall"):
        cause.split("fall", record(1000 * PS, 9.0), stage)
    with pytest.raises(cause.CauseError, match="the pad holds no errors fall_pct"):
        cause.split("fall", {"errors": {}}, record(1000 * PS, 7.0))


# points

def test_point_is_parsed_with_its_network_in_either_folder():
    assert cause.parse_point("sg13g2_IOPadOut16mA:fast:load_100r_5p:fall") == POINT
    assert cause.parse_point("sg13g2_IOPadOut16mA:typ:r0_z30_td50p_c0p5:fall").network == "r0_z30_td50p_c0p5"
    assert cause.network_file("load_100r_5p").parent.name == "terminations"


@pytest.mark.parametrize("text, message", [
    ("sg13g2_IOPadOut16mA:fast:load_100r_5p", "PAD:CORNER:NETWORK:METRIC"),
    ("sg13g2_IOPadOut16mA:fast::fall", "PAD:CORNER:NETWORK:METRIC"),
    ("sg13g2_IOPadOut16mA:fast:load_100r_5p:fall:x", "PAD:CORNER:NETWORK:METRIC"),
    ("sg13g2_IOPadOut30mA:fast:load_100r_5p:fall", "not a built pad"),
    ("sg13g2_IOPadOut16mA:fast:load_100r_5p:duty", "not on duty"),
    ("sg13g2_IOPadOut16mA:fast:load_999r:fall", "no network load_999r"),
    ("sg13g2_IOPadOut16mA:hot:load_100r_5p:fall", "unknown corner hot"),
])
def test_a_garbled_point_fails(text, message):
    with pytest.raises(IscorrError, match=message):
        cause.parse_point(text)


def test_a_network_in_both_folders_fails(tmp_path):
    (tmp_path / "terminations").mkdir()
    for folder in (tmp_path, tmp_path / "terminations"):
        (folder / "twice.cir").write_text(".subckt network pad probe\n.ends\n")
    with pytest.raises(cause.CauseError, match="both"):
        cause.network_file("twice", tmp_path)


def test_points_of_the_pending_rows():
    text = (f"# comment\niscorr-plan:corners:sg13g2_IOPadOut16mA/typ   {CORNER_REASON}\n"
            f"iscorr-plan:terminations:sg13g2_IOPadOut16mA/fast/load_100r_5p/fall   {STUDY_REASON}\n"
            "iscorr-plan:pads:sg13g2_IOPadIn            pad not built yet\n")
    found = cause.pending_points(text)
    assert list(found) == [cause.MissPoint("sg13g2_IOPadOut16mA", "typ", "r0_z30_td50p_c0p5", "fall"), POINT]
    assert found[POINT] == ("iscorr-plan:terminations:sg13g2_IOPadOut16mA/fast/load_100r_5p/fall", STUDY_REASON)


@pytest.mark.parametrize("line, message", [
    ("iscorr-plan:corners:sg13g2_IOPadOut16mA/typ   misses the gate at typ somewhere", "states no rise or fall error"),
    ("iscorr-plan:terminations:sg13g2_IOPadOut16mA/fast/load_100r_5p/duty   duty error +6.00 % against the 5 % bound", "not on duty"),
    (f"iscorr-plan:terminations:sg13g2_IOPadOut16mA/fast/load_100r_5p/fall   {STUDY_REASON}\n"
     f"iscorr-plan:terminations:sg13g2_IOPadOut16mA/fast/load_100r_5p/fall   {STUDY_REASON}", "two rows"),
])
def test_a_garbled_pending_row_fails(line, message):
    with pytest.raises(cause.CauseError, match=message):
        cause.pending_points(line + "\n")


# row text

MEASURED = {"row": 9.11, "stage": 0.04, "two_table": 7.25, "gates": 1.86, "dominant": "two_table"}


def test_measured_cause_text():
    text = cause.cause_text(POINT, {POINT: MEASURED}, "abc1234")
    assert text == ("cause measured at this point (python3 bench/miss_cause.py at commit abc1234): mostly the two-table form, which gives "
                    "+7.2 % with the gates as this load drives them, while the gate timing that the load imposes gives +1.9 points")
    gates = MEASURED | {"two_table": 2.0, "gates": 7.11, "dominant": "gates"}
    assert cause.cause_text(POINT, {POINT: gates}, "abc1234").endswith(
        "mostly the gate timing that the load imposes, which gives +7.1 points, while the two-table form gives +2.0 % with the gates "
        "as this load drives them")


def test_a_failed_job_gives_its_reason_and_the_row_error():
    failed = {"pad": POINT.pad, "corner": POINT.corner, "network": POINT.network, "row": record(1000 * PS, 9.11),
              "failed": "the output stage alone, driven by the recorded gates, stops with 'Timestep too small'; at 16 steps"}
    found = cause.splits_of([POINT], [failed])[POINT]
    assert found == {"row": 9.11, "reason": failed["failed"]}
    text = cause.cause_text(POINT, {POINT: found}, "abc1234")
    assert "; " not in text and "'Timestep too small', at 16 steps" in text


def test_cause_not_studied_names_the_point_it_resembles():
    other = cause.MissPoint("sg13g2_IOPadOut16mA", "typ", "load_100r_5p", "fall")
    unsplit = {"row": 9.11, "stage": 0.9, "reason": "the output stage alone misses"}
    text = cause.cause_text(POINT, {POINT: unsplit, other: MEASURED | {"row": 7.67}}, "abc1234")
    assert text.startswith("cause not studied at this point (python3 bench/miss_cause.py at commit abc1234), since the output stage alone misses, "
                           "and it resembles the studied point sg13g2_IOPadOut16mA/typ/load_100r_5p/fall, where it is mostly the two-table form")
    alone = cause.cause_text(POINT, {POINT: unsplit}, "abc1234")
    assert alone.endswith("since the output stage alone misses, and no studied point of the same load and edge resembles it")


@pytest.mark.parametrize("order", [1, -1], ids=["listed first", "listed last"])
def test_the_resembled_point_is_of_the_same_pad_and_nearest_error(order):
    near = cause.MissPoint("sg13g2_IOPadOut16mA", "typ", "load_100r_5p", "fall")
    far = cause.MissPoint("sg13g2_IOPadOut16mA", "slow", "load_100r_5p", "fall")
    other_pad = cause.MissPoint("sg13g2_IOPadOut4mA", "fast", "load_100r_5p", "fall")
    other_edge = cause.MissPoint("sg13g2_IOPadOut16mA", "slow", "load_100r_5p", "rise")
    candidates = [(near, MEASURED | {"row": 8.0}), (far, MEASURED | {"row": 12.0}), (other_pad, MEASURED | {"row": 9.11}),
                  (other_edge, MEASURED | {"row": 9.11})]
    splits = {POINT: {"row": 9.11, "reason": "r"}} | dict(candidates[::order])
    assert cause.resembling(POINT, splits) == near


def test_rewritten_row_keeps_its_stated_error_and_remark():
    assert cause.rewritten(STUDY_REASON, "cause measured at this point (x): y") == \
        "fall error +9.11 % against the 5 % bound; cause measured at this point (x): y"
    typ = cause.rewritten(CORNER_REASON, "cause measured at this point (x): y")
    assert typ == (CORNER_REASON.replace("--corner typ); ", "--corner typ); cause measured at this point (x): y; "))
    assert cause.rewritten(typ, "cause not studied at this point (x), since z") == typ.replace("cause measured at this point (x): y",
                                                                                                 "cause not studied at this point (x), since z")


def test_rewritten_row_needs_a_stated_error_and_one_piece_of_cause():
    with pytest.raises(IscorrError, match="states no error"):
        cause.rewritten("fall misses; cause: saturation", "cause measured at this point (x): y")
    with pytest.raises(cause.CauseError, match="must not hold"):
        cause.rewritten(STUDY_REASON, "cause measured at this point (x): y; z")


def test_pending_list_is_rewritten_row_by_row():
    key = "iscorr-plan:terminations:sg13g2_IOPadOut16mA/fast/load_100r_5p/fall"
    text = f"# head\n{key}   {STUDY_REASON}\niscorr-plan:pads:sg13g2_IOPadIn    pad not built yet\n"
    found = cause.rewrite_pending(text, {key: "fall error +9.11 % against the 5 % bound; cause measured"})
    assert found == f"# head\n{key}   fall error +9.11 % against the 5 % bound; cause measured\niscorr-plan:pads:sg13g2_IOPadIn    pad not built yet\n"
    with pytest.raises(cause.CauseError, match="no row iscorr-plan:terminations:x"):
        cause.rewrite_pending(text, {"iscorr-plan:terminations:x": "fall error +1.00 %"})


# step nudges

def test_a_run_that_stops_is_nudged_to_a_smaller_step():
    tried = []

    def work(step):
        tried.append(step)
        if len(tried) < 3:
            raise SimulationError("ngspice: doAnalyses: TRAN:  Timestep too small")
        return "ran"

    assert cause.nudged(work, 5 * PS) == ("ran", pytest.approx(5 * PS * checkpoint.NUDGE ** 2, rel=1e-12, abs=0))
    assert tried == pytest.approx([5 * PS, 4.5 * PS, 4.05 * PS], rel=1e-12, abs=0)


def test_a_run_that_keeps_stopping_fails():
    tried = []

    def work(step):
        tried.append(step)
        raise SimulationError("Timestep too small")

    with pytest.raises(SimulationError, match="Timestep too small"):
        cause.nudged(work, 5 * PS)
    assert len(tried) == checkpoint.NUDGES + 1


def test_nudges_are_counted_as_asked():
    tried = []

    def work(step):
        tried.append(step)
        raise SimulationError("Timestep too small")

    with pytest.raises(SimulationError):
        cause.nudged(work, 5 * PS, cause.STAGE_NUDGES)
    assert len(tried) == cause.STAGE_NUDGES + 1


def test_stage_nudges_are_given_back_after_a_failure():
    nudges = checkpoint.NUDGES
    with pytest.raises(RuntimeError):
        with cause.stage_nudges():
            assert checkpoint.NUDGES == cause.STAGE_NUDGES
            raise RuntimeError
    assert checkpoint.NUDGES == nudges


def test_a_halted_run_is_nudged_like_a_stop():
    tried = []

    def work(step):
        tried.append(step)
        if len(tried) < 2:
            raise SimulationError("deck: halted after 2040003 accepted time points, past the ceiling of 2040000 (50 x stop / step)")
        return "ran"

    assert cause.nudged(work, 5 * PS) == ("ran", pytest.approx(5 * PS * checkpoint.NUDGE, rel=1e-12, abs=0))
    assert len(tried) == 2


def test_another_simulation_error_is_not_nudged():
    tried = []

    def work(step):
        tried.append(step)
        raise SimulationError("singular matrix")

    with pytest.raises(SimulationError, match="singular matrix"):
        cause.nudged(work, 5 * PS)
    assert tried == [5 * PS]
