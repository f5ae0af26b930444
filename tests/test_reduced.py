from pathlib import Path

import numpy as np
import pytest

from iscorr import playback
from iscorr.ibis import parser

FOLDER = Path(__file__).parent / "cases" / "reduced"


@pytest.mark.parametrize("name, method", [
    ("sg13g2_iopadout4ma_one_waveform.ibs", "one waveform per edge with Ku + Kd = 1"),
    ("sg13g2_iopadout4ma_ramp_only.ibs", "[Ramp] alone, linear Ku and Kd"),
])
def test_reduced_files_play_back_with_their_method(name, method):
    model = next(iter(parser.parse(FOLDER / name).models.values()))
    column = playback.column(model, "typ", model.c_comp_corner["typ"])
    solved, used = playback.switching(column)
    assert used == method
    t, up, down = solved["rising"]
    assert up[0] == pytest.approx(0.0, abs=0.02) and up[-1] == pytest.approx(1.0, abs=0.02)
    assert down[0] == pytest.approx(1.0, abs=0.02) and down[-1] == pytest.approx(0.0, abs=0.02)
    assert np.all(np.diff(t) > 0)
