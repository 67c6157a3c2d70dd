"""Area of the blocks counted from their netlists, for the datasheet."""

import os
import re
import sys

MOS = re.compile(r"sky130_fd_pr__[np]fet_01v8(_lvt)?$")
PARAMETER = re.compile(r"(\w+)=(\S+)")

# Drawn footprint of one device from its schematic sizes, in um. A MOS finger takes its
# channel plus a contact and spacing each side; poly resistors and MIM capacitors their
# body plus end and spacing margins.
MOS_EXTRA_L = 1.0
MOS_EXTRA_W = 0.8
RES_EXTRA_W = 1.0
RES_EXTRA_L = 2.0
MIM_EXTRA = 1.0


class AreaError(ValueError):
    """A netlist line whose device or sizes can't be read."""


def number(text):
    scale = {"u": 1.0, "n": 1e-3, "m": 1e3}
    if text[-1:] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text)


def device_area(model, sizes, cell_areas):
    """Footprint of one instance in um2; m and mult both count its copies."""
    copies = number(sizes.get("mult", sizes.get("m", "1")))
    if model in cell_areas:
        return cell_areas[model] * copies
    try:
        w, l = number(sizes["w"]), number(sizes["l"])
    except KeyError as error:
        raise AreaError(f"{model}: no {error.args[0]}") from error
    if MOS.match(model):
        return (l + MOS_EXTRA_L) * (w + MOS_EXTRA_W) * copies
    if model == "sky130_fd_pr__res_high_po":
        return (w + RES_EXTRA_W) * (l + RES_EXTRA_L) * copies
    if model == "sky130_fd_pr__cap_mim_m3_1":
        return (w + MIM_EXTRA) * (l + MIM_EXTRA) * copies
    raise AreaError(f"{model}: no area rule")


def netlist_area(text, cell_areas):
    """Sum of the footprints of the X instances in a netlist's text."""
    total = 0.0
    for line in text.splitlines():
        if not line[:1] in ("X", "x"):
            continue
        words = [word for word in line.split() if "=" not in word]
        sizes = dict(PARAMETER.findall(line))
        total += device_area(words[-1], sizes, cell_areas)
    return total


def liberty_areas(path):
    """Cell name to area in um2 from a Liberty file."""
    areas, cell = {}, None
    for line in open(path):
        match = re.match(r"\s*cell\s*\(\s*\"?(\w+)\"?\s*\)", line)
        if match:
            cell = match.group(1)
            continue
        match = re.match(r"\s*area\s*:\s*([0-9.eE+-]+)", line)
        if match and cell:
            areas[cell] = float(match.group(1))
            cell = None
    if not areas:
        raise AreaError(f"{path}: no cell areas")
    return areas


def main(argv=None):
    liberty = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.ref/sky130_fd_sc_hd/lib",
                           "sky130_fd_sc_hd__tt_025C_1v80.lib")
    cells = liberty_areas(liberty)
    for block in ("hensta_logic", "hensta_bias", "hensta_dac", "hensta_ladder", "hensta_amp",
                  "hensta_output", "hensta_divider"):
        area = netlist_area(open(f"spice/{block}.spice").read(), cells)
        print(f"{block}_um2 = {area:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
