#!/usr/bin/env python3
"""Synthesise rtl/hensta_logic.sv onto sky130_fd_sc_hd and write its SPICE netlist."""

import argparse
import json
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TOP = "hensta_logic"
RTL = "rtl/hensta_logic.sv"
OUTPUT = "spice/hensta_logic.spice"
COMMAND = "python3 scripts/gen_logic_spice.py"

PORTS = (
    ["VDD", "VSS", "CLK", "RST_N"]
    + [f"CODE{i}" for i in range(8)]
    + ["RANGE"]
    + [f"T{k}" for k in range(1, 8)]
    + [f"T{k}_B" for k in range(1, 8)]
    + [f"B{i}" for i in range(5)]
    + [f"B{i}_B" for i in range(5)]
    + ["GAIN4", "GAIN4_B"]
)

SUPPLY_PINS = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}

# Each flop drives a DAC switch line, so the register is mapped to drive 2.
# CLK and RST_N each reach all 26 flops, about 75 fF and 120 fF with the wire,
# which from a small driver gives edges near the flops' 1.5 ns limit. We mark
# the reset pins as clock sinks too, so that clkbufmap buffers both nets.
# lpflow cells carry their own power pins and are not for general logic.
SYNTHESIS = """\
read_liberty -lib {liberty}
read_slang {rtl} --top {top}
synth -top {top} -flatten
dfflibmap -liberty {liberty} -dont_use *_1 -dont_use *_4
setattr -set clkbuf_sink 1 =sky130_fd_sc_hd__df*/w:CLK =sky130_fd_sc_hd__df*/w:RESET_B =sky130_fd_sc_hd__df*/w:SET_B
clkbufmap -buf sky130_fd_sc_hd__clkbuf_4 X:A
abc -liberty {liberty} -dont_use *lpflow*
opt_clean -purge
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
check -assert
stat -liberty {liberty}
write_json {json}
"""

# About 8 um of M1/M2 per pin on the net in a block of about 30 um by 30 um.
WIRE_FF_PER_PIN = 1.0


class NetlistError(Exception):
    pass


def kit_paths():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise NetlistError("PDK_ROOT is not set")
    library = Path(pdk_root) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
    liberty = library / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"
    spice = library / "spice" / "sky130_fd_sc_hd.spice"
    for path in (liberty, spice):
        if not path.is_file():
            raise NetlistError(f"kit file not found: {path}")
    return liberty, spice


def synthesise(rtl, liberty, json_path, log_path):
    script = SYNTHESIS.format(liberty=liberty, rtl=rtl, top=TOP, json=json_path)
    script_path = Path(json_path).with_suffix(".ys")
    script_path.write_text(script)
    environment = dict(os.environ, TMPDIR="/tmp")
    with open(log_path, "w") as log:
        result = subprocess.run(["yosys", "-s", str(script_path)], stdout=log,
                                stderr=subprocess.STDOUT, env=environment)
    if result.returncode != 0:
        tail = Path(log_path).read_text().splitlines()[-20:]
        raise NetlistError("yosys failed:\n" + "\n".join(tail))


def read_cell_pins(spice_path):
    """Pin order of every .subckt in the kit's cell netlist."""
    pins = {}
    current = None
    for line in Path(spice_path).read_text().splitlines():
        words = line.split()
        if not words:
            current = None
            continue
        if words[0].lower() == ".subckt":
            current = words[1]
            pins[current] = [word for word in words[2:] if "=" not in word]
        elif words[0] == "+" and current is not None:
            pins[current] += [word for word in words[1:] if "=" not in word]
        else:
            current = None
    return pins


def spice_port_name(port, index, width):
    if width == 1:
        return port.upper()
    if port.endswith("_b"):
        return f"{port[:-2].upper()}{index}_B"
    return f"{port.upper()}{index}"


def hdl_index(wire, position):
    width = len(wire["bits"])
    offset = wire.get("offset", 0)
    if wire.get("upto", 0):
        return offset + width - 1 - position
    return offset + position


def name_nets(module):
    """Map each bit id to a SPICE net name, ports first."""
    names = {}
    taken = {"vdd", "vss"}

    for port, wire in module["ports"].items():
        width = len(wire["bits"])
        for position, bit in enumerate(wire["bits"]):
            if not isinstance(bit, int):
                raise NetlistError(f"port {port} bit {position} is the constant {bit}")
            name = spice_port_name(port, hdl_index(wire, position), width)
            if bit in names:
                raise NetlistError(f"ports {names[bit]} and {name} are the same net")
            names[bit] = name
            taken.add(name.lower())

    for netname, wire in sorted(module["netnames"].items()):
        if wire.get("hide_name", 0):
            continue
        width = len(wire["bits"])
        for position, bit in enumerate(wire["bits"]):
            if not isinstance(bit, int) or bit in names:
                continue
            base = re.sub(r"\W+", "_", netname).strip("_")
            name = base if width == 1 else f"{base}{hdl_index(wire, position)}"
            if name.lower() in taken:
                name = f"{name}_n{bit}"
            names[bit] = name
            taken.add(name.lower())

    # flop inputs without a name take the name of the line they set
    for cell in module["cells"].values():
        data = cell["connections"].get("D", [None])[0]
        line = cell["connections"].get("Q", [None])[0]
        if isinstance(data, int) and data not in names and line in names:
            names[data] = f"{names[line]}_next"
            taken.add(names[data].lower())

    # buffered nets take the name of their source
    for cell in module["cells"].values():
        if "buf" not in cell["type"]:
            continue
        source = cell["connections"].get("A", [None])[0]
        copy = cell["connections"].get("X", [None])[0]
        if isinstance(copy, int) and copy not in names and source in names:
            names[copy] = f"{names[source]}_buffered"
            taken.add(names[copy].lower())
    return names


def net_name(names, bit):
    if not isinstance(bit, int):
        raise NetlistError(f"constant {bit} reached a cell pin; tie cells should have replaced it")
    if bit not in names:
        names[bit] = f"n{bit}"
    return names[bit]


def build_instances(module, cell_pins, names):
    instances = []
    used_names = set()

    for cell_name, cell in sorted(module["cells"].items()):
        kind = cell["type"]
        if kind not in cell_pins:
            raise NetlistError(f"cell {cell_name}: {kind} is not in the kit's SPICE")
        connections = cell["connections"]
        directions = cell.get("port_directions", {})
        for pin in connections:
            if pin not in cell_pins[kind]:
                raise NetlistError(f"cell {cell_name}: pin {pin} is not a pin of {kind}")

        nodes = []
        driven = None
        for pin in cell_pins[kind]:
            if pin in SUPPLY_PINS:
                nodes.append(SUPPLY_PINS[pin])
            elif pin in connections and len(connections[pin]) == 1:
                node = net_name(names, connections[pin][0])
                nodes.append(node)
                if directions.get(pin) == "output" and driven is None:
                    driven = node
            elif directions.get(pin) == "output":
                nodes.append("nc_" + re.sub(r"\W+", "_", cell_name).strip("_") + "_" + pin)
            else:
                raise NetlistError(f"cell {cell_name}: pin {pin} of {kind} is not connected")

        if driven is None:
            raise NetlistError(f"cell {cell_name}: {kind} drives nothing")
        instance = f"X{driven}"
        if instance.lower() in used_names:
            raise NetlistError(f"two cells drive net {driven}")
        used_names.add(instance.lower())
        instances.append((instance, nodes, kind))
    return instances


def count_pins(module):
    pins = {}
    for cell in module["cells"].values():
        for bits in cell["connections"].values():
            for bit in bits:
                if isinstance(bit, int):
                    pins[bit] = pins.get(bit, 0) + 1
    return pins


def natural_key(text):
    return [int(part) if part.isdigit() else part.lower() for part in re.split(r"(\d+)", text)]


def write_netlist(json_path, spice_path, output, wire_loads, source):
    design = json.loads(Path(json_path).read_text())
    if TOP not in design.get("modules", {}):
        raise NetlistError(f"module {TOP} not found in {json_path}")
    module = design["modules"][TOP]
    cell_pins = read_cell_pins(spice_path)

    names = name_nets(module)
    ports = ["VDD", "VSS"] + [names[bit] for wire in module["ports"].values() for bit in wire["bits"]]
    if sorted(ports) != sorted(PORTS):
        missing = sorted(set(PORTS) - set(ports))
        extra = sorted(set(ports) - set(PORTS))
        raise NetlistError(f"RTL ports differ from the subcircuit: missing {missing}, extra {extra}")

    instances = build_instances(module, cell_pins, names)

    def group(test):
        return sorted((item for item in instances if test(item[2])), key=lambda item: natural_key(item[0]))

    register = group(lambda kind: "__df" in kind)
    clock = group(lambda kind: "__clkbuf" in kind)
    logic = group(lambda kind: "__df" not in kind and "__clkbuf" not in kind)

    lines = [
        f"* {TOP}, generated from {source} by {COMMAND}, do not edit",
        f".subckt {TOP} " + " ".join(PORTS),
        "",
        "* register, drive 2 because each flop drives a DAC switch line",
    ]
    lines += [f"{name} {' '.join(nodes)} {kind}" for name, nodes, kind in register]
    lines += ["", f"* clock and reset buffers, drive 4 for {len(register)} flops"]
    lines += [f"{name} {' '.join(nodes)} {kind}" for name, nodes, kind in clock]
    lines += ["", "* decoder and complement inputs, each drives flop D pins only"]
    lines += [f"{name} {' '.join(nodes)} {kind}" for name, nodes, kind in logic]

    if wire_loads:
        lines += ["", "* wire load, estimated"]
        for bit, count in sorted(count_pins(module).items(), key=lambda item: natural_key(names[item[0]])):
            lines.append(f"Cwire_{names[bit]} {names[bit]} VSS {count * WIRE_FF_PER_PIN:g}f")

    lines += [".ends", ""]
    Path(output).write_text("\n".join(lines))
    return len(instances)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--json", help="convert this Yosys JSON netlist instead of synthesising")
    parser.add_argument("--output", default=str(ROOT / OUTPUT))
    parser.add_argument("--no-wire-loads", action="store_true",
                        help="leave out the estimated wire capacitors, as for a drawn block")
    arguments = parser.parse_args()

    try:
        liberty, kit_spice = kit_paths()
        with tempfile.TemporaryDirectory(prefix="hensta_logic_") as scratch:
            json_path, source = arguments.json, arguments.json
            if json_path is None:
                json_path, source = str(Path(scratch) / f"{TOP}.json"), RTL
                synthesise(ROOT / RTL, liberty, json_path, Path(scratch) / "yosys.log")
            count = write_netlist(json_path, kit_spice, arguments.output, not arguments.no_wire_loads, source)
    except (NetlistError, OSError, json.JSONDecodeError) as error:
        sys.exit(f"gen_logic_spice: {error}")
    print(f"{arguments.output}: {count} cells")


if __name__ == "__main__":
    main()
