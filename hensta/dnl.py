"""DNL and INL of 200 model instances, with the unit sigma of a transistor Monte Carlo."""

import os
import re
import sys

import numpy as np

from hensta import linearity, stimulus
from hensta.linearity import LinearityError
from hensta.ngspice import SimulationError, run_deck
from hensta.osdi import ModelBuildError, compile_model
from hensta.transfer import WEIGHTS
from hensta.waves import WaveError, read_wrdata

UNITS = 64
INSTANCES = 200
LINES = [(name.lower(), weight) for name, weight in WEIGHTS.items()]
TIME_LIMIT = 600  # s, a run

# The DAC steps through the codes in a transient, because a DC sweep over codes falls back to gmin
# stepping at almost every code and takes ten times as long.
HOLD = 200e-9
EDGE = 2e-9
SAMPLE_BEFORE = 1e-9

# IREF model as in the other DAC benches: 1.2 V over 120 kOhm of res_high_po, copied into IDAC
REFERENCE = """vdd vdd 0 {vdd}
vbandgap bandgap 0 1.2
vsense bandgap ref_top 0
xrref ref_top 0 0 sky130_fd_pr__res_high_po w=1 l=368.25
fidac idac 0 vsense 1
"""

DAC_PORTS = ("vdd 0 idac t1 t2 t3 t4 t5 t6 t7 t1_b t2_b t3_b t4_b t5_b t6_b t7_b "
             "b0 b1 b2 b3 b4 b0_b b1_b b2_b b3_b b4_b vdac hensta_dac")


class BenchError(RuntimeError):
    """A run or a measurement of the dnl bench that failed."""


def line_states(codes=range(linearity.CODES)):
    """0/1 state of every line (columns in LINES order) for every code."""
    return np.array([[stimulus.lines(code)[name.upper()] for name, _ in LINES] for code in codes])


def unit_devices(netlist_text):
    """The first unit source and its line's cascode in hensta_dac, as drawn (one finger each)."""
    body = re.search(r"^\.subckt\s+hensta_dac\b(.*?)^\.ends", netlist_text, re.S | re.M | re.I)
    if not body:
        raise BenchError("hensta_dac is not in the netlist")
    lines = body.group(1).splitlines()
    source = next((line for line in lines if re.match(r"XT1_SRC1\s", line, re.I)), None)
    cascode = next((line for line in lines if re.match(r"XT1_CAS\s", line, re.I)), None)
    if source is None or cascode is None:
        raise BenchError("hensta_dac has no XT1_SRC1 or XT1_CAS")

    def device(line):
        fields = line.split()
        model = fields[5]
        sizes = [field for field in fields[6:] if field.split("=")[0].lower() in ("w", "l", "as", "ad", "ps", "pd")]
        if len(sizes) != 6:
            raise BenchError(f"cannot read the sizes of: {line}")
        return f"{model} {' '.join(sizes)}"

    return device(source), device(cascode)


def line_waves(hold=HOLD, edge=EDGE):
    """PWL levels (0 or 1) of every line and complement stepping through the codes, one a hold."""
    states = line_states()
    text = []
    for column, (name, _) in enumerate(LINES):
        for complement in (0, 1):
            levels = states[:, column] ^ complement
            points = [f"0 {levels[0]}"]
            for code in range(1, len(levels)):
                if levels[code] != levels[code - 1]:
                    start = code * hold
                    points.append(f"{start:.4e} {levels[code - 1]} {start + edge:.4e} {levels[code]}")
            node = name + ("_b" if complement else "")
            text.append(f"v{node} {node}_level 0 pwl({' '.join(points)})")
            text.append(f"b{node} {node} 0 v = v(vdd)*v({node}_level)")
    return "\n".join(text) + "\n"


def sample_codes(time, vdac, hold=HOLD, codes=linearity.CODES):
    """VDAC at the end of every code's hold."""
    ends = (np.arange(codes) + 1) * hold - SAMPLE_BEFORE
    if time[-1] < ends[-1]:
        raise BenchError(f"the DAC run stops at {time[-1]:.4g} s, before the last code")
    return np.interp(ends, time, vdac)


def model_bits(supply="v(vdd)"):
    text = []
    for bit in range(8):
        level = f"(floor((v(code)+0.5)/{2 ** bit}) - 2*floor((v(code)+0.5)/{2 ** (bit + 1)}))"
        text.append(f"bd{bit} d{bit} 0 v = {supply}*{level}")
    return "\n".join(text) + "\n"


def dac_deck(header, netlist):
    return f"""hensta_dac stepped through every code without mismatch
.include {header}
* This run gives the systematic line errors. Mismatch is switched off after the header so that
* the sample's own random part, which the model instances draw again, is not counted twice.
.param MC_MM_SWITCH=0
.include {netlist}
{REFERENCE}
{line_waves()}
xdac {DAC_PORTS}
.control
tran 1n {linearity.CODES * HOLD:.4e} 0 20n
wrdata dac.txt v(vdac)
.endc
.end
"""


def units_deck(header, netlist, source, cascode, hold):
    cells = []
    for index in range(1, UNITS + 1):
        cells.append(f"xsource{index} n{index} idac vdd vdd {source}")
        cells.append(f"xcascode{index} d{index} 0 n{index} vdd {cascode}")
        cells.append(f"vunit{index} d{index} hold 0")
    prints = "\n".join(f"print i(vunit{index})" for index in range(1, UNITS + 1))
    return f"""hensta_dac unit cells with mismatch
.include {header}
.include {netlist}
{REFERENCE}
* every line dumped, so the reference runs as in the DAC
xdac vdd 0 idac 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd 0 0 0 0 0 vdd vdd vdd vdd vdd vdac hensta_dac

* unit cells, drains held at mid-range
vhold hold 0 {hold:.6f}
{chr(10).join(cells)}
.control
op
{prints}
.endc
.end
"""


def models_deck(header, osdi, instances):
    lines = []
    for index, (vunit, errors) in enumerate(instances, start=1):
        lines.append(f"n{index} d0 d1 d2 d3 d4 d5 d6 d7 out{index} vdac{index} dac{index}")
        settings = " ".join(f"err_{name}={value:.9e}" for (name, _), value in zip(LINES, errors))
        lines.append(f".model dac{index} hensta_model vunit={vunit:.9e} {settings}")
    vectors = " ".join(f"v(vdac{index})" for index in range(1, len(instances) + 1))
    return f"""hensta model instances over every code
.include {header}
vdd vdd 0 {{vdd}}
vcode code 0 0
{model_bits()}
{chr(10).join(lines)}
.control
pre_osdi {osdi}
dc vcode 0 255 1
wrdata models.txt {vectors}
.endc
.end
"""


def run(directory, name, text):
    """Write and run one deck; its log is NAME.log."""
    try:
        return run_deck(directory, name, text, TIME_LIMIT)
    except SimulationError as error:
        raise BenchError(str(error)) from error


def unit_currents(output, count=UNITS):
    found = dict(re.findall(r"^i\(vunit(\d+)\)\s*=\s*(\S+)", output, re.M | re.I))
    try:
        currents = np.array([float(found[str(index)]) for index in range(1, count + 1)])
    except (KeyError, ValueError) as error:
        raise BenchError(f"unit currents missing or unreadable ({error})") from error
    if not np.all(np.isfinite(currents)) or np.any(currents <= 0):
        raise BenchError("a unit current is not positive")
    return currents


def draw_instances(systematic, sigma_u, vunit, seed, count=INSTANCES):
    """Line errors of every instance: systematic plus a draw of sigma_u / sqrt(units in the line)."""
    generator = np.random.default_rng([seed, 2568])
    spread = sigma_u / np.sqrt([weight for _, weight in LINES])
    return [(vunit, systematic + spread * generator.standard_normal(len(LINES))) for _ in range(count)]


def environment():
    values = {}
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_SEED"):
        if not os.environ.get(name):
            raise BenchError(f"{name} is not set")
        values[name] = os.environ[name]
    try:
        values["SIGNOFF_SEED"] = int(values["SIGNOFF_SEED"])
    except ValueError as error:
        raise BenchError(f"SIGNOFF_SEED is not a number ({error})") from error
    return values


def main():
    try:
        settings = environment()
        directory = settings["SIGNOFF_DIR"]
        header, netlist = settings["SIGNOFF_HEADER"], settings["SIGNOFF_NETLIST"]
        osdi = compile_model(directory)
        source, cascode = unit_devices(open(netlist).read())

        # systematic line errors
        run(directory, "dac", dac_deck(header, netlist))
        try:
            time, waves = read_wrdata(os.path.join(directory, "dac.txt"), ["vdac"])
        except WaveError as error:
            raise BenchError(str(error)) from error
        dac = sample_codes(time, waves["vdac"])
        systematic, vunit, residual = linearity.line_errors(dac, line_states(), [w for _, w in LINES])

        # unit sigma
        output = run(directory, "units", units_deck(header, netlist, source, cascode, dac[-1] / 2))
        currents = unit_currents(output)
        sigma_u = float(np.std(currents, ddof=1) / np.mean(currents))

        # model instances
        instances = draw_instances(systematic, sigma_u, vunit, settings["SIGNOFF_SEED"])
        run(directory, "models", models_deck(header, osdi, instances))
        names = [f"vdac{index}" for index in range(1, INSTANCES + 1)]
        curves = linearity.read_transfers(os.path.join(directory, "models.txt"), names)
        worst_dnl, worst_inl = linearity.instance_worsts(curves)
        step = [linearity.dnl(curve)[127] for curve in curves]
        dac_dnl, dac_dnl_code = linearity.worst(linearity.dnl(dac))
        dac_inl, dac_inl_code = linearity.worst(linearity.inl(dac))
    except (BenchError, LinearityError, ModelBuildError, OSError) as error:
        print(f"dnl: {error}", file=sys.stderr)
        return 1

    print(f"unit current {1e6 * np.mean(currents):.4f} uA over {UNITS} cells, drains at {dac[-1] / 2:.4f} V")
    print(f"nominal DAC: worst DNL {dac_dnl:+.4f} LSB at code {dac_dnl_code + 1}, "
          f"worst INL {dac_inl:+.4f} LSB at code {dac_inl_code}")
    print(f"sigma_u_pct = {100 * sigma_u:.4f}")
    for (name, _), value in zip(LINES, systematic):
        print(f"systematic_{name}_pct = {100 * value:.4f}")
    print(f"vunit_mv = {1e3 * vunit:.5f}")
    print(f"line_fit_residual_lsb = {residual:.5f}")
    print(f"dac_dnl_lsb = {abs(dac_dnl):.4f}")
    print(f"dac_inl_lsb = {abs(dac_inl):.4f}")
    print(f"step_128_sigma_lsb = {np.std(step, ddof=1):.4f}")
    print(f"dnl_max_lsb = {np.max(worst_dnl):.4f}")
    print(f"inl_max_lsb = {np.max(worst_inl):.4f}")
    print(f"dnl_p99_lsb = {linearity.percentile(worst_dnl):.4f}")
    print(f"inl_p99_lsb = {linearity.percentile(worst_inl):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
