import os

import numpy as np
import pytest

from hensta import linearity
from hensta.linearity import LinearityError

CASES = os.path.join(os.path.dirname(__file__), "cases")
WEIGHTS = [1, 2, 4, 8, 16] + [32] * 7


def case(name):
    return os.path.join(CASES, name)


def two_curves():
    return linearity.read_transfers(case("linearity_two_curves.txt"), ["first", "second"])


def states():
    return np.array([[(code & 31) >> bit & 1 for bit in range(5)] + [int(code >> 5 >= k) for k in range(1, 8)]
                     for code in range(256)])


def test_known_steps_in_either_order():
    first, second = two_curves()
    assert linearity.dnl(first)[63] == pytest.approx(0.45, abs=1e-6)
    assert linearity.dnl(first)[191] == pytest.approx(-0.3, abs=1e-6)
    assert linearity.worst(linearity.dnl(first)) == (pytest.approx(0.45, abs=1e-6), 63)
    assert linearity.worst(linearity.dnl(second)) == (pytest.approx(0.45, abs=1e-6), 191)
    value, code = linearity.worst(linearity.inl(first))
    assert value == pytest.approx(0.45, abs=1e-6) and 64 <= code <= 191
    value, code = linearity.worst(linearity.inl(second))
    assert value == pytest.approx(-0.3, abs=1e-6) and 64 <= code <= 191
    assert linearity.inl(first)[200] == pytest.approx(0.15, abs=1e-6)


def test_gain_and_offset_do_not_count():
    first, second = two_curves()
    assert linearity.endpoint_lsb(first) == pytest.approx(2.5e-3, rel=1e-9)
    assert linearity.endpoint_lsb(second) == pytest.approx(5e-3, rel=1e-9)
    assert linearity.dnl(3 * first - 1) == pytest.approx(linearity.dnl(first), abs=1e-9)


def test_inl_is_taken_from_the_end_points():
    bow = linearity.read_transfers(case("linearity_bow.txt"), ["bow"])[0]
    value, code = linearity.worst(linearity.inl(bow))
    assert value == pytest.approx(0.8, abs=1e-3) and code in (127, 128)
    assert abs(linearity.worst(linearity.dnl(bow))[0]) == pytest.approx(3.2 * 254 / 255 ** 2, abs=1e-6)


def test_instance_worsts_keep_their_rows():
    first, second = two_curves()
    bow = linearity.read_transfers(case("linearity_bow.txt"), ["bow"])[0]
    for rows, order in (([first, bow, second], [0, 1, 2]), ([second, bow, first], [2, 1, 0])):
        worst_dnl, worst_inl = linearity.instance_worsts(rows)
        expected_inl = np.array([0.45, 0.8, 0.3])[order]
        assert worst_dnl[1] == pytest.approx(3.2 * 254 / 255 ** 2, abs=1e-6)
        assert worst_inl == pytest.approx(expected_inl, abs=1e-3)


def test_percentile_in_any_order():
    values = np.arange(200) / 100
    assert linearity.percentile(values) == pytest.approx(1.9701, abs=1e-9)
    assert linearity.percentile(values[::-1]) == pytest.approx(1.9701, abs=1e-9)
    shuffled = np.random.default_rng(3).permutation(values)
    assert linearity.percentile(shuffled) == pytest.approx(1.9701, abs=1e-9)
    assert linearity.percentile([1.0, 3.0], 50) == pytest.approx(2.0)


def test_line_errors_recovered():
    curve = linearity.read_transfers(case("linearity_lines.txt"), ["vdac"])[0]
    errors, unit, residual = linearity.line_errors(curve, states(), WEIGHTS)
    expected = np.zeros(12)
    expected[4], expected[8] = -0.02, 0.01
    assert errors == pytest.approx(expected, abs=1e-9)
    assert unit == pytest.approx(2.5e-3, rel=1e-9) and residual < 1e-6
    swapped = np.array(states())
    swapped[:, [4, 8]] = swapped[:, [8, 4]]
    errors = linearity.line_errors(curve, swapped, WEIGHTS)[0]
    assert errors[4] == pytest.approx(32 * 1.01 / 16 - 1, abs=1e-9)


def test_missing_short_and_garbled_inputs_fail():
    for name in ("no_such_file.txt", "garbled.txt", "linearity_short.txt"):
        with pytest.raises(LinearityError):
            linearity.read_transfers(case(name), ["vdac"])
    with pytest.raises(LinearityError):
        linearity.read_transfers(case("linearity_two_curves.txt"), ["vdac"])
    falling = linearity.read_transfers(case("linearity_falling.txt"), ["vdac"])[0]
    with pytest.raises(LinearityError):
        linearity.dnl(falling)
    with pytest.raises(LinearityError):
        linearity.inl(np.full(256, 0.3))
    with pytest.raises(LinearityError):
        linearity.dnl(np.where(np.arange(256) == 9, np.nan, np.arange(256.0)))
    with pytest.raises(LinearityError):
        linearity.percentile([])
    with pytest.raises(LinearityError):
        linearity.percentile([0.1, np.nan])
    with pytest.raises(LinearityError):
        linearity.line_errors(np.arange(256.0), states()[:, :11], WEIGHTS)


def test_main_prints_both_figures_and_fails_on_bad_input(capsys, tmp_path):
    assert linearity.main([case("linearity_two_curves.txt"), "--count", "2",
                           "--plot", str(tmp_path / "linearity.png")]) == 0
    printed = capsys.readouterr().out
    assert "dnl_p99_lsb = 0.4500" in printed and "inl_p99_lsb = 0.4485" in printed
    assert (tmp_path / "linearity.png").stat().st_size > 1000
    assert linearity.main([case("garbled.txt"), "--count", "2"]) == 1
    assert "dnl_p99_lsb" not in capsys.readouterr().out
