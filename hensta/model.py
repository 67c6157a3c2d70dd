"""Verilog-A model against the transistors on high-range settling, with parameters from block runs."""

import argparse
import math
import os
import re
import sys

import numpy as np

from hensta import settle, stimulus
from hensta.ngspice import SimulationError, run_deck
from hensta.osdi import ModelBuildError, compile_model
from hensta.transfer import LINE_PAIRS, WEIGHTS
from hensta.waves import WaveError, read_wrdata

GAIN = 4
LOW_CODE, HIGH_CODE = 10, 255
BAND = GAIN * 1.25e-3
LOAD = "rload out 0 10k\ncload out 0 20p\n"
CORE_PINS = ("vdd vdda 0 iref t1 t2 t3 t4 t5 t6 t7 t1_b t2_b t3_b t4_b t5_b t6_b t7_b "
             "b0 b1 b2 b3 b4 b0_b b1_b b2_b b3_b b4_b gain4 gain4_b")
LINES = [f"T{index}" for index in range(1, 8)] + [f"B{bit}" for bit in range(5)]
STATIC_CODES = sorted({code for pair in LINE_PAIRS.values() for code in pair})
SLEW_STEPS = ((1e-6, HIGH_CODE), (4e-6, LOW_CODE))
SLEW_STOP = 7e-6
RUN_TIMEOUT = 1800

# Each step's loop is taken 4 LSB (8 bands) inside its final code, where its tail begins. At
# code 10 the output nfets are in triode and the crossover falls steeply over the last codes.
LOOP_CODES = {"rise": HIGH_CODE - 4, "fall": LOW_CODE + 4}


class BenchError(Exception):
    """A simulation or measurement of the model bench that failed."""


def read_figures(text, names):
    """Values of 'name = number' lines for each of names; the last line of a name counts."""
    values = {}
    for name in names:
        found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
        if not found:
            raise BenchError(f"no value for {name}")
        try:
            value = float(found[-1])
        except ValueError as error:
            raise BenchError(f"{name} = {found[-1]} is not a number") from error
        if not math.isfinite(value):
            raise BenchError(f"{name} = {found[-1]}")
        values[name] = value
    return values


def step_slew(time, out, start, stop, low=0.2, high=0.8, before=20e-9, final_window=100e-9):
    """Slew rate in V/s (signed) of the step in [start, stop], from its low and high fractions.

    The step runs from the mean over `before` ahead of start to the mean over the last
    final_window before stop. Each fraction is timed at its first crossing after start.
    """
    ahead = (time >= start - before) & (time <= start)
    tail = (time >= stop - final_window) & (time <= stop)
    if not np.any(ahead) or not np.any(tail):
        raise WaveError(f"no points before {start} or before {stop}")
    initial, final = float(np.mean(out[ahead])), float(np.mean(out[tail]))
    if abs(final - initial) < 0.1:
        raise WaveError(f"the step at {start} moves only {final - initial:.4f} V")
    window = (time >= start) & (time <= stop)
    t, progress = time[window], (out[window] - initial) / (final - initial)
    crossings = []
    for level in (low, high):
        index = np.where(progress >= level)[0]
        if len(index) == 0 or index[0] == 0:
            raise WaveError(f"the step at {start} never crosses {level:.0%} after it starts")
        i = index[0]
        fraction = (level - progress[i - 1]) / (progress[i] - progress[i - 1])
        crossings.append(t[i - 1] + fraction * (t[i] - t[i - 1]))
    if crossings[1] <= crossings[0]:
        raise WaveError(f"the step at {start} reaches {high:.0%} no later than {low:.0%}")
    return (high - low) * (final - initial) / (crossings[1] - crossings[0])


def step_settling(path):
    """{'rise': seconds, 'fall': seconds} from a settle table with one rising and one falling step."""
    time, waves, gain, _, results = settle.steps(path)
    if gain != GAIN:
        raise WaveError(f"{path}: gain {gain:g}, not {GAIN}")
    found = {}
    for edge, settling, final in results:
        before = float(waves["out"][time <= edge][-1])
        if abs(final - before) < 0.1:
            continue
        direction = "rise" if final > before else "fall"
        if direction in found:
            raise WaveError(f"{path}: more than one {direction} step")
        found[direction] = settling
    if set(found) != {"rise", "fall"}:
        raise WaveError(f"{path}: needs one rising and one falling step, found {sorted(found)}")
    return found


def settle_error_pct(transistors, model):
    """Larger over the two directions of |model - transistors| / transistors, in percent."""
    errors = []
    for direction in ("rise", "fall"):
        if transistors[direction] <= 0:
            raise BenchError(f"transistor {direction} settling of {transistors[direction]} s")
        errors.append(abs(model[direction] - transistors[direction]) / transistors[direction] * 100)
    return max(errors)


def first_order_settling(step, slew_rate, crossover, band):
    """Settling of a first-order loop with crossover (Hz) behind a slew limit (V/s), to band.

    It slews until its error falls to slew_rate * tau, where its linear rate equals the limit,
    and then decays with tau = 1 / (2 pi crossover).
    """
    tau = 1 / (2 * math.pi * crossover)
    linear = slew_rate * tau
    if step <= linear:
        return tau * math.log(step / band)
    return (step - linear) / slew_rate + tau * math.log(linear / band)


def line_errors(vdac):
    """vunit (V) and each line's relative error from VDAC at STATIC_CODES."""
    vunit = (vdac[240] - vdac[16]) / 224
    errors = {}
    for line, (low, high) in LINE_PAIRS.items():
        errors[line] = (vdac[high] - vdac[low]) / (WEIGHTS[line] * vunit) - 1
    return vunit, errors


def closed_loop(vdac, out):
    """Gain error and offset (V) at OUT from the line through codes 16 and 240 against VDAC."""
    slope = (out[240] - out[16]) / (vdac[240] - vdac[16])
    return slope / GAIN - 1, out[16] - slope * vdac[16]


# decks

def header():
    return (f".include {os.environ['SIGNOFF_HEADER']}\n.include {os.environ['SIGNOFF_NETLIST']}\n"
            f".include {os.path.abspath('spice/hensta.spice')}\n")


def driven_lines(levels):
    """Kit inverter pairs on every DAC line and GAIN4, each from a source whose text levels gives."""
    text = ["* DAC and gain lines held by kit inverters"]
    for name in LINES + ["GAIN4"]:
        low = name.lower()
        text.append(f"v{low}_s {low}_s 0 {levels(name)}")
        text.append(f"xinv_{low}_b {low}_s 0 0 vddbuf vddbuf {low}_b sky130_fd_sc_hd__inv_2")
        text.append(f"xinv_{low} {low}_b 0 0 vddbuf vddbuf {low} sky130_fd_sc_hd__inv_2")
    return "\n".join(text) + "\n"


def tian(index, suffix):
    """Tian's loop gain from the two ac runs numbered index and index + 1."""
    return f"""ac dec 40 100 1g
let tv = -v(fbo)/v(fbi)
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 40 100 1g
let iv = i(vprobe)
let ti = iv/(1 - iv)
let tv2 = ac{index}.tv
let loop = (tv2*ti - 1)/(tv2 + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac ugf when loop_db=0 fall=1
meas ac phase find loop_deg at=ugf
let pm = 180 + phase
echo "fc_{suffix}_hz = $&ugf"
echo "pm_{suffix}_deg = $&pm"
"""


def loop_deck(vdd):
    """Tian's loop gain at each of LOOP_CODES; the line sources are altered between them."""
    lines = driven_lines(lambda name: "{vdd}" if name == "GAIN4" else "dc 0")
    control = []
    for index, code in enumerate(sorted(set(LOOP_CODES.values()))):
        levels = stimulus.lines(code)
        control += [f"alter v{name.lower()}_s dc = {vdd * levels[name]:g}" for name in LINES]
        control += ["alter vprobe ac = 1", "alter iprobe ac = 0", tian(2 * index + 1, code).rstrip()]
    return ("Hensta loop gain at FB by Tian's method, gain 4\n" + header() + stimulus.supplies() + lines
            + f"xcore {CORE_PINS} fbo fbi out hensta_core\n" + LOAD
            + "vprobe fbi fbo dc 0 ac 1\niprobe 0 fbi dc 0 ac 0\n"
            + ".option klu\n.control\nsave v(fbo) v(fbi) i(vprobe)\n" + "\n".join(control) + "\n.endc\n.end\n")


def slew_deck():
    def levels(name):
        if name == "GAIN4":
            return "{vdd}"
        wave = stimulus.Pwl("{vdd}" if stimulus.lines(LOW_CODE)[name] else "0")
        for time, code in SLEW_STEPS:
            wave.set(time, "{vdd}" if stimulus.lines(code)[name] else "0")
        return wave.spice()

    return (f"Hensta core stepping between codes {LOW_CODE} and {HIGH_CODE}, gain 4\n" + header()
            + stimulus.supplies() + driven_lines(levels)
            + f"xcore {CORE_PINS} fb fb out hensta_core\n" + LOAD
            + f".option klu\n.control\nsave v(out)\ntran 1n {SLEW_STOP * 1e6:g}u 0 5n\n"
            + "wrdata slew.txt v(out)\n.endc\n.end\n")


def static_deck(vdd):
    """Operating points at STATIC_CODES; the line sources are altered between them, so the circuit is read once."""
    lines = driven_lines(lambda name: "{vdd}" if name == "GAIN4" else "dc 0")
    control = []
    for code in STATIC_CODES:
        levels = stimulus.lines(code)
        control += [f"alter v{name.lower()}_s dc = {vdd * levels[name]:g}" for name in LINES]
        control += ["op", "let vdac = v(xcore.vdac)", "let vout = v(out)",
                    f'echo "vdac_{code} = $&vdac"', f'echo "out_{code} = $&vout"']
    return ("Hensta core at the codes of each DAC line, gain 4\n" + header() + stimulus.supplies() + lines
            + f"xcore {CORE_PINS} fb fb out hensta_core\n" + LOAD
            + ".option klu\n.control\nsave v(xcore.vdac) v(out)\n" + "\n".join(control) + "\n.endc\n.end\n")


def transistor_deck():
    text, stop = stimulus.settle()
    return ("Hensta settling from code 10 to 255 and back, gain 4\n" + header() + f".param gain={GAIN}\n"
            + text
            + "xdut vdd vdda 0 iref clk rst_n code0 code1 code2 code3 code4 code5 code6 code7 range out hensta\n"
            + LOAD + "vvddref vddref 0 {vdd}\n"
            + f".option klu\n.control\nsave v(out) v(clk) v(gainval) v(vddref)\ntran 1n {stop * 1e6:g}u 0 5n\n"
            + "wrdata settle.txt v(out) v(clk) v(gainval) v(vddref)\n.endc\n.end\n")


def model_card(name, parameters):
    return f".model {name} hensta_model " + " ".join(f"{key}={value:.8g}" for key, value in parameters.items())


def model_deck(osdi, rise, fall):
    """Two instances on the settle schedule; each takes its own direction's slew and final-code loop.

    The model's code bits switch at the CLK edges of the transistor run, so its settling is timed
    from the same edges. The run starts from zero (uic) and reaches code 10 long before the first
    measured edge: an operating point from zero can start far past the slew knee, where the
    model's Jacobian vanishes and Newton fails.
    """
    bits = [stimulus.Pwl("{vdd}" if (LOW_CODE >> bit) & 1 else "0") for bit in range(8)]
    clock = stimulus.Pwl("0")
    for time, code in stimulus.SETTLE_STEPS:
        for bit in range(8):
            bits[bit].set(time, "{vdd}" if (code >> bit) & 1 else "0")
        clock.set(time, "{vdd}")
        clock.set(time + stimulus.CLOCK_HIGH, "0")
    sources = "".join(f"vd{bit} d{bit} 0 {bits[bit].spice()}\n" for bit in range(8))
    pins = " ".join(f"d{bit}" for bit in range(8))
    instances = []
    for name, parameters in (("rise", rise), ("fall", fall)):
        instances.append(f"n{name} {pins} out_{name} vdac_{name} model_{name}\n{model_card('model_' + name, parameters)}\n"
                         f"rload_{name} out_{name} 0 10k\ncload_{name} out_{name} 0 20p\nrvdac_{name} vdac_{name} 0 1meg\n")
    stop = stimulus.SETTLE_STOP
    return ("Hensta model settling from code 10 to 255 and back, gain 4\n" + header() + sources
            + f"vclk clk 0 {clock.spice()}\nvgainval gainval 0 {GAIN}\nvvddref vddref 0 {{vdd}}\n"
            + "".join(instances)
            + f".control\npre_osdi {osdi}\nsave v(out_rise) v(out_fall) v(clk) v(gainval) v(vddref)\n"
            + f"tran 1n {stop * 1e6:g}u 0 5n uic\n"
            + "wrdata model_rise.txt v(out_rise) v(clk) v(gainval) v(vddref)\n"
            + "wrdata model_fall.txt v(out_fall) v(clk) v(gainval) v(vddref)\n.endc\n.end\n")


def simulate(name, deck):
    """Run the deck in $SIGNOFF_DIR and return its checked log."""
    try:
        return run_deck(os.environ["SIGNOFF_DIR"], name, deck, RUN_TIMEOUT)
    except SimulationError as error:
        raise BenchError(str(error)) from error


def run(osdi):
    directory = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    printed = {}

    # loop near each final code
    codes = sorted(set(LOOP_CODES.values()))
    loop = read_figures(simulate("loop", loop_deck(vdd)),
                        [f"{kind}_{code}_{unit}" for code in codes for kind, unit in (("fc", "hz"), ("pm", "deg"))])
    for code in codes:
        printed[f"fc_{code}_mhz"] = loop[f"fc_{code}_hz"] / 1e6
        printed[f"pm_{code}_deg"] = loop[f"pm_{code}_deg"]
    crossover = {direction: loop[f"fc_{code}_hz"] for direction, code in LOOP_CODES.items()}
    margin = {direction: loop[f"pm_{code}_deg"] for direction, code in LOOP_CODES.items()}

    # slew of both edges
    simulate("slew", slew_deck())
    time, waves = read_wrdata(os.path.join(directory, "slew.txt"), ["out"])
    (rise_at, _), (fall_at, _) = SLEW_STEPS
    slew_rise = step_slew(time, waves["out"], rise_at, fall_at)
    slew_fall = -step_slew(time, waves["out"], fall_at, SLEW_STOP)
    if slew_rise <= 0 or slew_fall <= 0:
        raise BenchError(f"slew rates of {slew_rise:.4g} and {slew_fall:.4g} V/s: a step went the wrong way")
    printed["slew_rise_v_us"] = slew_rise / 1e6
    printed["slew_fall_v_us"] = slew_fall / 1e6

    # DAC lines, gain and offset
    static = read_figures(simulate("static", static_deck(vdd)),
                          [f"{kind}_{code}" for code in STATIC_CODES for kind in ("vdac", "out")])
    vdac = {code: static[f"vdac_{code}"] for code in STATIC_CODES}
    out = {code: static[f"out_{code}"] for code in STATIC_CODES}
    vunit, errors = line_errors(vdac)
    gain_err, offset = closed_loop(vdac, out)
    printed["vunit_mv"] = vunit * 1e3
    printed.update({f"err_{line.lower()}_pct": error * 100 for line, error in errors.items()})
    printed["gain_err_pct"] = gain_err * 100
    printed["offset_mv"] = offset * 1e3
    printed["vth_v"] = vdd / 2
    for name, value in printed.items():
        print(f"{name} = {value:.6g}")

    # model, one instance a direction
    common = {"vunit": vunit, "gain": GAIN, "gain_err": gain_err, "offset": offset, "vth": vdd / 2}
    common.update({f"err_{line.lower()}": error for line, error in errors.items()})
    rise = dict(common, slew_rate=slew_rise, fc=crossover["rise"], pm=margin["rise"])
    fall = dict(common, slew_rate=slew_fall, fc=crossover["fall"], pm=margin["fall"])
    simulate("model", model_deck(osdi, rise, fall))
    model = {"rise": step_settling(os.path.join(directory, "model_rise.txt"))["rise"],
             "fall": step_settling(os.path.join(directory, "model_fall.txt"))["fall"]}
    (_, _), (rise_edge, _), (fall_edge, _) = stimulus.SETTLE_STEPS
    for direction, start, stop, sign in (("rise", rise_edge, fall_edge, 1),
                                         ("fall", fall_edge, stimulus.SETTLE_STOP, -1)):
        time, waves = read_wrdata(os.path.join(directory, f"model_{direction}.txt"),
                                  ["out", "clk", "gain", "vddref"])
        print(f"model_slew_{direction}_v_us = {sign * step_slew(time, waves['out'], start, stop) / 1e6:.6g}")

    # transistors
    simulate("settle", transistor_deck())
    transistors = step_settling(os.path.join(directory, "settle.txt"))

    # first-order check
    step = abs(out[240] - out[16]) * (HIGH_CODE - LOW_CODE) / 224
    hand = {"rise": first_order_settling(step, slew_rise, crossover["rise"], BAND),
            "fall": first_order_settling(step, slew_fall, crossover["fall"], BAND)}

    for direction in ("rise", "fall"):
        print(f"model_{direction}_us = {model[direction] * 1e6:.4f}")
        print(f"transistor_{direction}_us = {transistors[direction] * 1e6:.4f}")
        print(f"first_order_{direction}_us = {hand[direction] * 1e6:.4f}")
    print(f"settle_error_pct = {settle_error_pct(transistors, model):.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args(argv)
    try:
        for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
            if not os.environ.get(name):
                raise BenchError(f"{name} is not set")
        run(compile_model(os.environ["SIGNOFF_DIR"]))
    except (BenchError, WaveError, ModelBuildError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
