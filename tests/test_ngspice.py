import os
import re

import pytest

from hensta import ngspice

CASES = os.path.join(os.path.dirname(__file__), "cases")


def read(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def test_failed_simulation_is_caught_in_the_log():
    ngspice.check_log(read("model_log.txt"))
    with pytest.raises(ngspice.SimulationError, match="Timestep too small"):
        ngspice.check_log(read("model_log_failed.txt"))
    with pytest.raises(ngspice.SimulationError):
        ngspice.check_log("")


def test_run_keeps_deck_and_log(tmp_path):
    deck = "divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 3k\n.control\nop\nprint v(b)\n.endc\n.end\n"
    log = ngspice.run_deck(str(tmp_path), "divider", deck, 60)
    value = re.search(r"^v\(b\) = (\S+)$", log, re.MULTILINE)
    assert value and float(value.group(1)) == pytest.approx(0.75)
    assert (tmp_path / "divider.sp").read_text() == deck
    assert (tmp_path / "divider.log").read_text() == log
    with pytest.raises(ngspice.SimulationError):
        ngspice.run_deck(str(tmp_path), "broken", "broken\nr1 a 0 nothing\n.control\nop\n.endc\n.end\n", 60)
