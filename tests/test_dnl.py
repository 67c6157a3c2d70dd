import os

import numpy as np
import pytest

from hensta import dnl

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def test_line_states_at_the_major_carry():
    states = dnl.line_states([127, 128, 255, 5])
    assert list(states[0]) == [1, 1, 1, 1, 1, 1, 1, 1, 0, 0, 0, 0]
    assert list(states[1]) == [0, 0, 0, 0, 0, 1, 1, 1, 1, 0, 0, 0]
    assert list(states[2]) == [1] * 12
    assert list(states[3]) == [1, 0, 1, 0, 0, 0, 0, 0, 0, 0, 0, 0]
    weights = np.array([weight for _, weight in dnl.LINES])
    assert [int(row @ weights) for row in dnl.line_states()] == list(range(256))


def test_unit_devices_follow_the_drawn_dac():
    source, cascode = dnl.unit_devices(open(os.path.join(ROOT, "spice", "hensta_dac.spice")).read())
    assert source.startswith("sky130_fd_pr__pfet_01v8 ") and "w=2.5" in source and "l=10" in source
    assert cascode.startswith("sky130_fd_pr__pfet_01v8 ") and "w=1 " in cascode and "l=1.5" in cascode and "m=" not in cascode
    with pytest.raises(dnl.BenchError):
        dnl.unit_devices(".subckt hensta_amp a b\n.ends\n")
    with pytest.raises(dnl.BenchError):
        dnl.unit_devices(".subckt hensta_dac a b\nXT1_CAS a 0 b a sky130_fd_pr__pfet_01v8 w=2 l=3\n.ends\n")


def test_draws_have_the_line_spread_and_repeat():
    systematic = np.linspace(-0.01, 0.01, 12)
    first = dnl.draw_instances(systematic, 0.02, 2.5e-3, seed=1, count=4000)
    again = dnl.draw_instances(systematic, 0.02, 2.5e-3, seed=1, count=4000)
    other = dnl.draw_instances(systematic, 0.02, 2.5e-3, seed=2, count=4000)
    errors = np.array([row for _, row in first])
    assert np.array_equal(errors, np.array([row for _, row in again]))
    assert not np.array_equal(errors, np.array([row for _, row in other]))
    assert np.mean(errors, axis=0) == pytest.approx(systematic, abs=0.0015)
    spread = np.std(errors, axis=0)
    assert spread[0] == pytest.approx(0.02, rel=0.05)
    assert spread[4] == pytest.approx(0.02 / 4, rel=0.05)
    assert spread[11] == pytest.approx(0.02 / np.sqrt(32), rel=0.05)


def test_unit_currents_need_every_unit():
    text = "\n".join(f"i(vunit{index}) = {1e-6 * (1 + index / 1000):.6e}" for index in range(1, 65))
    currents = dnl.unit_currents(text)
    assert len(currents) == 64 and currents[63] == pytest.approx(1.064e-6)
    with pytest.raises(dnl.BenchError):
        dnl.unit_currents(text.replace("i(vunit17)", "i(vother17)"))
    with pytest.raises(dnl.BenchError):
        dnl.unit_currents(text.replace("i(vunit5) = 1.005000e-06", "i(vunit5) = nan"))
    with pytest.raises(dnl.BenchError):
        dnl.unit_currents(text.replace("i(vunit5) = 1.005000e-06", "i(vunit5) = -1.0e-06"))


def test_samples_at_the_end_of_each_hold():
    time = np.arange(0, 256 * dnl.HOLD + 1e-12, 1e-9)
    vdac = 2.5e-3 * np.floor(time / dnl.HOLD)
    samples = dnl.sample_codes(time, vdac)
    assert samples == pytest.approx(2.5e-3 * np.arange(256), abs=1e-9)
    with pytest.raises(dnl.BenchError):
        dnl.sample_codes(time[time < 200 * dnl.HOLD], vdac[time < 200 * dnl.HOLD])


def test_missing_environment_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert dnl.main() == 1
    assert "dnl_p99_lsb" not in capsys.readouterr().out
