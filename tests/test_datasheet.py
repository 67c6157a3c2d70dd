import os

import pytest

from hensta import datasheet
from hensta.waves import WaveError

CASES = os.path.join(os.path.dirname(__file__), "cases")


def test_swing_figures_are_read_by_name():
    values = datasheet.read_swing(os.path.join(CASES, "swing_slow.log"))
    assert values == {"bottom_mv": pytest.approx(4.8857), "top_v": pytest.approx(2.6063),
                      "headroom_v": pytest.approx(0.39367)}


def test_swing_with_a_figure_missing_fails():
    with pytest.raises(WaveError):
        datasheet.read_swing(os.path.join(CASES, "swing_missing.log"))


def test_only_wants_exactly_one_file(tmp_path):
    with pytest.raises(WaveError):
        datasheet.only(str(tmp_path / "*.txt"))
    (tmp_path / "a.txt").write_text("1")
    (tmp_path / "b.txt").write_text("2")
    with pytest.raises(WaveError):
        datasheet.only(str(tmp_path / "*.txt"))
