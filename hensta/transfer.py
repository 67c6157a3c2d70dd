"""Static transfer from a clocked run: error against the ideal line and the weight of each line."""

import argparse
import os
import sys

import numpy as np

from hensta.settle import rising_edges
from hensta.waves import WaveError, read_wrdata

FULL_SCALE = 0.65  # VDAC for 256 units, V

# pairs of codes that differ in one DAC line only, on the high range
LINE_PAIRS = {
    "B0": (16, 17), "B1": (16, 18), "B2": (16, 20), "B3": (16, 24), "B4": (32, 48),
    "T1": (16, 48), "T2": (48, 80), "T3": (80, 112), "T4": (112, 144),
    "T5": (144, 176), "T6": (176, 208), "T7": (208, 240),
}
WEIGHTS = {"B0": 1, "B1": 2, "B2": 4, "B3": 8, "B4": 16,
           "T1": 32, "T2": 32, "T3": 32, "T4": 32, "T5": 32, "T6": 32, "T7": 32}


def lsb(gain):
    return gain * FULL_SCALE / 256


def samples(time, waves, average=100e-9):
    """(code, gain, vout) at the end of every interval between CLK rising edges."""
    threshold = 0.5 * float(np.median(waves["vddref"]))
    edges = rising_edges(time, waves["clk"], threshold)
    if not edges:
        raise WaveError("no CLK edge")
    ends = edges[1:] + [float(time[-1])]
    result = []
    for start, stop in zip(edges, ends):
        middle = (time >= start + 0.3 * (stop - start)) & (time <= start + 0.7 * (stop - start))
        tail = (time >= stop - average) & (time < stop)
        if not np.any(middle) or not np.any(tail):
            raise WaveError(f"interval {start}..{stop} has too few points")
        code = float(np.mean(waves["code"][middle]))
        gain = float(np.mean(waves["gain"][middle]))
        if abs(code - round(code)) > 0.01 or not 0 <= round(code) <= 255:
            raise WaveError(f"code value {code} at {start} is not a code")
        if min(abs(gain - 2), abs(gain - 4)) > 0.01:
            raise WaveError(f"gain value {gain} at {start} is neither 2 nor 4")
        result.append((int(round(code)), int(round(gain)), float(np.mean(waves["out"][tail]))))
    return result


def errors(points):
    """Worst |error| in LSB of its range over all points, and the point where it is."""
    worst = (0.0, None)
    for code, gain, vout in points:
        error = (vout - gain * FULL_SCALE * code / 256) / lsb(gain)
        if abs(error) >= abs(worst[0]):
            worst = (error, (code, gain, vout))
    return worst


def line_errors(points, gain=4):
    """Per line, the step it makes against its weight, in LSB; lines whose codes were not run are left out."""
    values = {}
    for code, point_gain, vout in points:
        if point_gain == gain:
            values[code] = vout
    result = {}
    for line, (low, high) in LINE_PAIRS.items():
        if low in values and high in values:
            result[line] = (values[high] - values[low]) / lsb(gain) - WEIGHTS[line]
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("file", nargs="?", help="wrdata file (default: $SIGNOFF_DIR/transfer.txt)")
    arguments = parser.parse_args(argv)
    path = arguments.file or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "transfer.txt")
    try:
        time, waves = read_wrdata(path, ["out", "clk", "code", "gain", "vddref"])
        points = samples(time, waves)
        worst, where = errors(points)
        lines = line_errors(points)
        if len(lines) != len(LINE_PAIRS):
            raise WaveError(f"line codes missing: ran {sorted(lines)}")
    except WaveError as error:
        print(f"transfer: {error}", file=sys.stderr)
        return 1
    for code, gain, vout in points:
        print(f"code {code:3d} gain {gain}: {vout:.5f} V, "
              f"{(vout - gain * FULL_SCALE * code / 256) / lsb(gain):+.3f} LSB")
    for line, error in lines.items():
        print(f"line {line}: {error:+.3f} LSB against its weight")
    print(f"worst at code {where[0]} gain {where[1]}")
    print(f"error_lsb = {abs(worst):.4f}")
    print(f"line_error_lsb = {max(abs(value) for value in lines.values()):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
