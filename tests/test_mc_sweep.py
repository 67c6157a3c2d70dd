import os

import pytest

from hensta import mc_sweep

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    return os.path.join(CASES, name)


def test_reads_the_one_offset_line():
    assert mc_sweep.read_sample(case("offset_sample.log")) == pytest.approx(-3.25)


@pytest.mark.parametrize("name", ["offset_sample_garbled.log", "offset_sample_twice.log", "no_such.log"])
def test_bad_logs_fail(name):
    with pytest.raises(mc_sweep.SweepError):
        mc_sweep.read_sample(case(name))


def test_statistics_known_answer():
    result = mc_sweep.statistics([-1.0, 1.0, 3.0])
    assert result["mean"] == pytest.approx(1.0)
    assert result["sigma"] == pytest.approx(2.0)
    assert (result["low"], result["high"]) == pytest.approx((-5.0, 7.0))
    assert result["met"] and result["outside"] == 0


def test_either_side_of_the_limit_is_a_miss():
    # mean 0, sigma 10: three sigma reaches 30 mV on both sides
    high = mc_sweep.statistics([10.0, -10.0, 0.0, 20.0, -20.0], limit=25)
    assert not high["met"]
    shifted_up = mc_sweep.statistics([20.0, 24.0, 22.0])
    shifted_down = mc_sweep.statistics([-20.0, -24.0, -22.0])
    assert not shifted_up["met"] and not shifted_down["met"]
    assert shifted_up["high"] == pytest.approx(-shifted_down["low"])


def test_samples_past_the_limit_are_counted_both_ways():
    assert mc_sweep.statistics([26.0, 0.0, -1.0])["outside"] == 1
    assert mc_sweep.statistics([-1.0, 0.0, -26.0])["outside"] == 1


def test_one_sample_has_no_sigma():
    with pytest.raises(mc_sweep.SweepError):
        mc_sweep.statistics([1.0])


def test_failed_samples_are_listed(tmp_path):
    good = tmp_path / "tt_sample_1"
    good.mkdir()
    (good / "run.log").write_text("offset_mv = 2.5\n")
    values, failures = mc_sweep.collect(tmp_path, 2)
    assert values == {1: 2.5}
    assert list(failures) == [2]
    text = mc_sweep.report(values, failures, 2, "signoff sim")
    assert "sample 2" in text and "no statistic" in text
