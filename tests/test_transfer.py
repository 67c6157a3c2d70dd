import os

import pytest

from hensta import transfer
from hensta.waves import WaveError, read_wrdata

CASES = os.path.join(os.path.dirname(__file__), "cases")
NAMES = ["out", "clk", "code", "gain", "vddref"]


def points(name):
    time, waves = read_wrdata(os.path.join(CASES, name), NAMES)
    return transfer.samples(time, waves)


def test_samples_read_codes_and_gains():
    result = points("transfer_error_255.txt")
    assert len(result) == 36
    assert result[0][:2] == (10, 4) and result[-1][:2] == (255, 2)


def test_worst_error_found_on_either_range():
    error, where = transfer.errors(points("transfer_error_255.txt"))
    assert error == pytest.approx(1.5, abs=0.01) and where[:2] == (255, 4)
    error, where = transfer.errors(points("transfer_error_10_low.txt"))
    assert error == pytest.approx(1.5, abs=0.01) and where[:2] == (10, 2)


def test_lines_match_weights_on_a_right_transfer():
    lines = transfer.line_errors(points("transfer_error_10_low.txt"))
    assert len(lines) == 12
    assert max(abs(value) for value in lines.values()) < 0.01


def test_swapped_lines_are_caught():
    lines = transfer.line_errors(points("transfer_swapped_lines.txt"))
    assert lines["B0"] == pytest.approx(3, abs=0.01)
    assert lines["B2"] == pytest.approx(-3, abs=0.01)


def test_cli_prints_figures(capsys):
    assert transfer.main([os.path.join(CASES, "transfer_error_255.txt")]) == 0
    printed = capsys.readouterr().out
    assert "error_lsb = 1.5" in printed and "line_error_lsb = 0.0" in printed


def test_missing_and_garbled_inputs_fail():
    assert transfer.main([os.path.join(CASES, "garbled.txt")]) == 1
    assert transfer.main([os.path.join(CASES, "no_such_file.txt")]) == 1
    time, waves = read_wrdata(os.path.join(CASES, "transfer_error_255.txt"), NAMES)
    waves["code"] = waves["code"] + 0.5
    with pytest.raises(WaveError):
        transfer.samples(time, waves)
