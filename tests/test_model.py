import math
import os

import numpy as np
import pytest

from hensta import model, stimulus
from hensta.osdi import ModelBuildError, compile_model
from hensta.waves import WaveError, read_wrdata

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    return os.path.join(CASES, name)


def read(name):
    with open(case(name)) as handle:
        return handle.read()


def test_figures_from_a_log():
    values = model.read_figures(read("model_log.txt"), ["fc_10_hz", "pm_255_deg"])
    assert values == {"fc_10_hz": pytest.approx(2568732.4), "pm_255_deg": pytest.approx(82.17596)}
    assert model.read_figures("x = 1\nx = 2\n", ["x"]) == {"x": 2.0}


def test_missing_or_garbled_figures_fail():
    with pytest.raises(model.BenchError):
        model.read_figures(read("model_log.txt"), ["fc_128_hz"])
    for text in ("fc = abc\n", "fc = nan\n", "fc = 1.2.3\n", "fc =\n"):
        with pytest.raises(model.BenchError):
            model.read_figures(text, ["fc"])


def test_slew_of_both_edges():
    # ramps of 10 V/us up and 20 V/us down
    time, waves = read_wrdata(case("slew_steps.txt"), ["out"])
    rise = model.step_slew(time, waves["out"], 1e-6, 4e-6)
    fall = model.step_slew(time, waves["out"], 4e-6, 7e-6)
    assert rise == pytest.approx(10e6, rel=0.01)
    assert fall == pytest.approx(-20e6, rel=0.01)


def test_slew_of_a_flat_or_cut_off_step_fails():
    time = np.linspace(0, 2e-6, 2001)
    with pytest.raises(WaveError):
        model.step_slew(time, np.full_like(time, 1.0), 1e-6, 2e-6)
    with pytest.raises(WaveError):
        model.step_slew(time, np.where(time < 1e-6, 0.0, 1.0), 0.0, 1e-6)


def test_settling_of_each_direction():
    # 50 ns delay plus tau ln(2.4 V / 5 mV), tau 0.1 us up and 0.2 us down, then the other way round
    short, long = 0.05e-6 + 0.1e-6 * np.log(480), 0.05e-6 + 0.2e-6 * np.log(480)
    up = model.step_settling(case("settle_up_fast.txt"))
    down = model.step_settling(case("settle_down_fast.txt"))
    assert up["rise"] == pytest.approx(short, abs=5e-9) and up["fall"] == pytest.approx(long, abs=5e-9)
    assert down["rise"] == pytest.approx(long, abs=5e-9) and down["fall"] == pytest.approx(short, abs=5e-9)


def test_settling_needs_gain_four_and_good_input():
    for name in ("settle_gain2.txt", "garbled.txt", "no_such_file.txt", "slew_steps.txt"):
        with pytest.raises(WaveError):
            model.step_settling(case(name))


def test_agreement_takes_the_worse_direction_in_either_order():
    transistors = {"rise": 0.4e-6, "fall": 0.5e-6}
    assert model.settle_error_pct(transistors, {"rise": 0.44e-6, "fall": 0.4e-6}) == pytest.approx(20)
    assert model.settle_error_pct(transistors, {"rise": 0.32e-6, "fall": 0.55e-6}) == pytest.approx(20)
    with pytest.raises(model.BenchError):
        model.settle_error_pct({"rise": 0.0, "fall": 0.5e-6}, transistors)


def test_first_order_settling():
    # tau 50 ns at 10 V/us: slews down to 0.5 V of error, then 50 ns ln(100)
    crossover = 1 / (2 * math.pi * 50e-9)
    assert model.first_order_settling(2.5, 10e6, crossover, 5e-3) == pytest.approx(0.2e-6 + 50e-9 * math.log(100))
    assert model.first_order_settling(0.1, 10e6, crossover, 5e-3) == pytest.approx(50e-9 * math.log(20))


def ideal_vdac(unit, line=None, error=0.0):
    vdac = {}
    for code in model.STATIC_CODES:
        levels = stimulus.lines(code)
        count = sum(model.WEIGHTS[name] * levels[name] * (1 + (error if name == line else 0))
                    for name in model.LINES)
        vdac[code] = unit * count
    return vdac


def test_line_errors_find_the_line_that_is_off():
    for line, error in (("B0", 0.05), ("T5", -0.01)):
        vunit, errors = model.line_errors(ideal_vdac(2.54e-3, line, error))
        assert vunit == pytest.approx(2.54e-3, rel=5e-3)
        assert errors[line] == pytest.approx(error, abs=2e-3)
        assert max(abs(value) for name, value in errors.items() if name != line) < 2e-3


def test_gain_error_and_offset_with_their_signs():
    vdac = ideal_vdac(2.54e-3)
    for gain_err, offset in ((0.01, 0.002), (-0.02, -0.003)):
        out = {code: 4 * (1 + gain_err) * value + offset for code, value in vdac.items()}
        assert model.closed_loop(vdac, out) == pytest.approx((gain_err, offset))


def test_model_bits_switch_at_the_clock_edges(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    deck = model.model_deck("hensta.osdi", {"fc": 3e6}, {"fc": 2e6})
    assert ".include header.spice" in deck and ".include cells.spice" in deck
    d0 = next(line for line in deck.splitlines() if line.startswith("vd0 "))
    # code 10 to 255 sets bit 0 at the second edge and 255 to 10 clears it at the third
    assert "4500.000n 0 4501.000n {vdd}" in d0 and "8500.000n {vdd} 8501.000n 0" in d0
    assert "model_rise hensta_model fc=3000000" in deck and "model_fall hensta_model fc=2000000" in deck


def test_bench_without_its_environment_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert model.main([]) == 1
    assert "settle_error_pct" not in capsys.readouterr().out


SOURCE = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model", "hensta.va")


def model_settling(tmp_path, monkeypatch, slew_rate, crossover, margin=89.0):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    for name, value in (("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", netlist), ("SIGNOFF_DIR", tmp_path)):
        monkeypatch.setenv(name, str(value))
    parameters = {"gain": 4, "vth": 0.9, "slew_rate": slew_rate, "fc": crossover, "pm": margin}
    osdi = compile_model(tmp_path, SOURCE)
    model.simulate("model", model.model_deck(osdi, parameters, dict(parameters)))
    return model.step_settling(str(tmp_path / "model_rise.txt")), model.step_settling(str(tmp_path / "model_fall.txt"))


def test_model_settles_as_a_first_order_loop(tmp_path, monkeypatch):
    # 245 codes of 10.16 mV at OUT; with no slew limit and 89 degrees the tail is tau ln(step / band)
    # with tau close to 1 / (2 pi fc)
    step = 245 * 4 * 0.65 / 256
    rise, fall = model_settling(tmp_path, monkeypatch, 1e12, 2e6)
    expected = math.log(step / model.BAND) / (2 * math.pi * 2e6)
    assert rise["rise"] == pytest.approx(expected, rel=0.03)
    assert fall["fall"] == pytest.approx(expected, rel=0.03)


def test_model_slews_at_its_slew_rate(tmp_path, monkeypatch):
    step = 245 * 4 * 0.65 / 256
    rise, fall = model_settling(tmp_path, monkeypatch, 5e6, 20e6)
    expected = model.first_order_settling(step, 5e6, 20e6, model.BAND)
    assert rise["rise"] == pytest.approx(expected, rel=0.03)
    assert fall["fall"] == pytest.approx(expected, rel=0.03)


def test_loop_deck_takes_each_code_in_turn(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    lines = model.loop_deck(1.8).splitlines()
    # code 14 sets B1 to B3 and code 251 every line but B2
    first, second = lines.index("let tv2 = ac1.tv"), lines.index("let tv2 = ac3.tv")
    assert "alter vb2_s dc = 1.8" in lines[:first] and "alter vt1_s dc = 0" in lines[:first]
    assert "alter vb2_s dc = 0" in lines[first:second] and "alter vt7_s dc = 1.8" in lines[first:second]
    assert lines[first:].count("alter vprobe ac = 1") == 1
    assert 'echo "fc_14_hz = $&ugf"' in lines[:second] and 'echo "fc_251_hz = $&ugf"' in lines[second:]


def test_compile_fails_without_its_source(tmp_path):
    with pytest.raises(ModelBuildError):
        compile_model(tmp_path, str(tmp_path / "missing.va"))
    garbled = tmp_path / "garbled.va"
    garbled.write_text("module broken(a); analog begin V(a) <+ ; end\n")
    with pytest.raises(ModelBuildError):
        compile_model(tmp_path, str(garbled))
