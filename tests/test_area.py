import os

import pytest

from hensta import area

CASES = os.path.join(os.path.dirname(__file__), "cases")
CELLS = {"sky130_fd_sc_hd__inv_2": 20.0}


def read(name):
    return open(os.path.join(CASES, name)).read()


def test_known_netlist_area():
    assert area.netlist_area(read("area_netlist.spice"), CELLS) == pytest.approx(105.6 + 2.7 + 18 + 81 + 60)


def test_width_and_length_are_not_swapped():
    one = area.device_area("sky130_fd_pr__nfet_01v8", {"w": "10", "l": "1"}, {})
    other = area.device_area("sky130_fd_pr__nfet_01v8", {"w": "1", "l": "10"}, {})
    assert one == pytest.approx(2.0 * 10.8) and other == pytest.approx(11.0 * 1.8)


@pytest.mark.parametrize("name", ["area_unknown_device.spice", "area_no_width.spice"])
def test_unreadable_devices_fail(name):
    with pytest.raises(area.AreaError):
        area.netlist_area(read(name), CELLS)


def test_liberty_without_areas_fails(tmp_path):
    path = tmp_path / "empty.lib"
    path.write_text("library (nothing) { }\n")
    with pytest.raises(area.AreaError):
        area.liberty_areas(str(path))
