"""Writes the known-answer waveforms in this folder: python3 tests/cases/make_cases.py."""

import os

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
VDD = 1.8


def write_wrdata(name, time, columns):
    table = np.column_stack([value for column in columns for value in (time, column)])
    np.savetxt(os.path.join(HERE, name), table, fmt="%.7e")


def clock(time, edges, high=100e-9):
    wave = np.zeros_like(time)
    for edge in edges:
        wave[(time >= edge) & (time < edge + high)] = VDD
    return wave


def settle_case(name, tau_up, tau_down, gain):
    """10 -> 255 at 1 us and back at 5 us; OUT moves 50 ns after each CLK edge."""
    time = np.arange(0, 9e-6, 5e-9)
    low, high, delay = 0.1, 2.5, 50e-9
    out = np.full_like(time, low)
    up = time >= 1e-6 + delay
    out[up] = high - (high - low) * np.exp(-(time[up] - 1e-6 - delay) / tau_up)
    down = time >= 5e-6 + delay
    start = out[down][0]
    out[down] = low + (start - low) * np.exp(-(time[down] - 5e-6 - delay) / tau_down)
    write_wrdata(name, time, [out, clock(time, [0.5e-6, 1e-6, 5e-6]), np.full_like(time, gain),
                              np.full_like(time, VDD)])


def startup_case(name, vdd_start, vdda_start):
    time = np.arange(0, 40e-6, 25e-9)
    vdd = np.clip((time - vdd_start) / 10e-6, 0, 1) * VDD
    vdda = np.clip((time - vdda_start) / 10e-6, 0, 1) * 3.3
    out = np.zeros_like(time)
    live = time >= 23e-6
    out[live] = 1.3 * (1 - np.exp(-(time[live] - 23e-6) / 1e-6))
    write_wrdata(name, time, [out, vdd, vdda])


def transfer_case(name, codes, swap_lines=False, error_at=None):
    """Clocked codes on both ranges; OUT steps to its value 100 ns after each edge."""
    period = 0.5e-6
    time = np.arange(0, period * 2 * len(codes) + period, 10e-9)
    out = np.zeros_like(time)
    code_wave = np.zeros_like(time)
    gain_wave = np.full_like(time, 2.0)
    edges = []
    for index, (gain, code) in enumerate([(4, code) for code in codes] + [(2, code) for code in codes]):
        edge = 0.25e-6 + index * period
        edges.append(edge)
        dac = code
        if swap_lines:
            bit0, bit2 = (code >> 0) & 1, (code >> 2) & 1
            dac = code & ~0b101 | (bit2 << 0) | (bit0 << 2)
        value = gain * 0.65 * dac / 256
        if error_at == (code, gain):
            value += 1.5 * gain * 0.65 / 256
        out[time >= edge + 100e-9] = value
        code_wave[time >= edge] = code
        gain_wave[time >= edge] = gain
    write_wrdata(name, time, [out, clock(time, edges), code_wave, gain_wave, np.full_like(time, VDD)])


def slew_case(name, rise, fall):
    """0.1 V to 2.6 V at 1 us and back at 4 us, each a ramp at its rate after a 20 ns delay."""
    time = np.arange(0, 7e-6, 1e-9)
    low, high, delay = 0.1, 2.6, 20e-9
    up = np.clip(low + rise * (time - 1e-6 - delay), low, high)
    down = np.clip(high - fall * (time - 4e-6 - delay), low, high)
    write_wrdata(name, time, [np.where(time < 4e-6, up, down)])


MODEL_LOG = """
Note: Compatibility modes selected: hs a

Circuit: hensta loop gain at fb by tian's method, codes 10 and 255, gain 4

Doing analysis at TEMP = 27.000000 and TNOM = 27.000000

Using KLU as Direct Linear Solver
No. of Data Rows : 801
ugf                 =  2.568732e+06
phase               =  -9.91834e+01
fc_10_hz = 2568732.4
pm_10_deg = 80.816577
fc_255_hz = 2721980.1
pm_255_deg = 82.17596
Note: Simulation executed from .control section
"""

MODEL_LOG_FAILED = MODEL_LOG.replace("Using KLU as Direct Linear Solver\n", """Using KLU as Direct Linear Solver
doAnalyses: TRAN:  Timestep too small; time = 4.50213e-06, timestep = 1.25e-19: trouble with node "xdut.xcore.gp"
""")


STRESS_NETLIST = """stress case
* two MOS in a cell, one of them twice through a nested cell, one at the top
.subckt cell a b c
xm1 a b c c sky130_fd_pr__nfet_01v8 w=1
+ l=0.5
xinner a c inner
.ends cell
.subckt inner p q
xm2 p q 0 q sky130_fd_pr__pfet_01v8 w=1 l=1 $ inline note
.ends inner
x1 n1 n2 n3 cell
xm3 n1 n3 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1
r1 n1 0 1k
.control
xignored n1 n2 n3 cell
.endc
.end
"""

# node waves at t = 0, 1, 2 us; device x1.xm1 (d n1, g n2, s n3, b n3), x1.xinner.xm2
# (d n1, g n3, s 0, b n3), xm3 (d n1, g n3, s 0, b 0)
STRESS_WAVES = {
    "n1": [0.0, 1.0, 1.2],
    "n2": [0.0, 0.2, 3.3],
    "n3": [0.0, 0.5, 0.4],
}


def write_raw_ascii(name, waves, times):
    names = ["time"] + list(waves)
    lines = ["Title: stress case", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(times)}", "Variables:"]
    for index, variable in enumerate(names):
        lines.append(f"\t{index}\t{'time' if index == 0 else 'v(' + variable + ')'}\t"
                     f"{'time' if index == 0 else 'voltage'}")
    lines.append("Values:")
    for point, time in enumerate(times):
        lines.append(f" {point}\t{time:.9e}")
        for variable in names[1:]:
            lines.append(f"\t{waves[variable][point]:.9e}")
    with open(os.path.join(HERE, name), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def write_raw_binary(name, waves, times):
    names = ["time"] + list(waves)
    header = ["Title: stress case", "Date: none", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(times)}", "Variables:"]
    for index, variable in enumerate(names):
        header.append(f"\t{index}\t{variable}\t{'time' if index == 0 else 'voltage'}")
    header.append("Binary:")
    data = np.column_stack([times] + [waves[variable] for variable in names[1:]]).astype("<f8")
    with open(os.path.join(HERE, name), "wb") as handle:
        handle.write(("\n".join(header) + "\n").encode())
        handle.write(data.tobytes())


def main():
    settle_case("settle_up_fast.txt", 0.1e-6, 0.2e-6, 4)
    settle_case("settle_down_fast.txt", 0.2e-6, 0.1e-6, 4)
    settle_case("settle_gain2.txt", 0.1e-6, 0.2e-6, 2)
    startup_case("startup_vdd_first.txt", 1e-6, 12e-6)
    startup_case("startup_vdda_first.txt", 12e-6, 1e-6)
    codes = [10, 16, 17, 18, 20, 24, 32, 48, 64, 80, 112, 128, 144, 176, 192, 208, 240, 255]
    transfer_case("transfer_error_255.txt", codes, error_at=(255, 4))
    transfer_case("transfer_error_10_low.txt", codes, error_at=(10, 2))
    transfer_case("transfer_swapped_lines.txt", codes, swap_lines=True)
    with open(os.path.join(HERE, "stress_netlist.sp"), "w") as handle:
        handle.write(STRESS_NETLIST)
    times = np.array([0.0, 1e-6, 2e-6])
    write_raw_ascii("stress_ascii.raw", STRESS_WAVES, times)
    write_raw_binary("stress_binary.raw", {key: np.array(value) for key, value in STRESS_WAVES.items()}, times)
    partial = {key: value for key, value in STRESS_WAVES.items() if key != "n2"}
    write_raw_ascii("stress_missing_net.raw", partial, times)
    slew_case("slew_steps.txt", 10e6, 20e6)
    for name, text in (("model_log.txt", MODEL_LOG), ("model_log_failed.txt", MODEL_LOG_FAILED)):
        with open(os.path.join(HERE, name), "w") as handle:
            handle.write(text)
    with open(os.path.join(HERE, "garbled.txt"), "w") as handle:
        handle.write("0.0 1.0 0.0 abc\nnot a number\n")


if __name__ == "__main__":
    main()
