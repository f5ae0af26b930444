import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
# a good model's level error of a few tenths of a millivolt reads to signoff's unit guard as a lost prefix
LEVELS = ("high_error_mv", "low_error_mv")


def unguarded_levels(configuration):
    """(bench, figure) of each level figure that a playback bench prints without listing it in as_printed."""
    found = []
    for bench in configuration.get("bench", []):
        if "--part playback" not in bench["command"]:
            continue
        listed = bench.get("as_printed", [])
        found += [(bench["name"], figure) for figure in LEVELS if figure not in listed]
    return found


def playback_benches(configuration):
    return [bench["name"] for bench in configuration.get("bench", []) if "--part playback" in bench["command"]]


def test_every_playback_bench_prints_its_levels_as_printed():
    configuration = tomllib.loads((ROOT / "signoff" / "iscorr.toml").read_text())
    assert playback_benches(configuration)
    assert unguarded_levels(configuration) == []


@pytest.mark.parametrize("listed, missing", [(["high_error_mv"], "low_error_mv"), (["low_error_mv"], "high_error_mv")])
def test_a_bench_without_one_level_is_named(listed, missing):
    configuration = {"bench": [{"name": "pad_playback", "command": "python3 -m iscorr check pad.ibs --part playback -j 2", "as_printed": listed},
                               {"name": "pad_tables", "command": "python3 -m iscorr check pad.ibs --part tables -j 1"}]}
    assert unguarded_levels(configuration) == [("pad_playback", missing)]


def test_a_bench_without_as_printed_is_named_twice():
    configuration = {"bench": [{"name": "pad_playback", "command": "python3 -m iscorr check pad.ibs --part playback"}]}
    assert unguarded_levels(configuration) == [("pad_playback", "high_error_mv"), ("pad_playback", "low_error_mv")]
