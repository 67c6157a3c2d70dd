"""Writes the known transfer curves in this folder: python3 tests/cases/make_linearity_cases.py."""

import os

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
CODES = np.arange(256)
WEIGHTS = [1, 2, 4, 8, 16] + [32] * 7


def write_sweep(name, curves, codes=CODES):
    table = np.column_stack([value for curve in curves for value in (codes, curve)])
    np.savetxt(os.path.join(HERE, name), table, fmt="%.10e")


def stepped(lsb, offset, extra):
    """A transfer whose step into code k is 1 + extra[k] LSB."""
    steps = np.ones(len(CODES) - 1)
    for code, value in extra.items():
        steps[code - 1] += value
    return offset + lsb * np.concatenate([[0.0], np.cumsum(steps)])


def line_curve(errors, unit=2.5e-3):
    """VDAC from line weights with the given relative errors; B from the low five bits, T as a thermometer."""
    values = []
    for code in CODES:
        count = sum(WEIGHTS[bit] * (1 + errors[bit]) for bit in range(5) if (code >> bit) & 1)
        count += sum(32 * (1 + errors[4 + k]) for k in range(1, 8) if code >> 5 >= k)
        values.append(unit * count)
    return np.array(values)


def main():
    # DNL +0.45 at 64 and -0.3 at 192, then the reverse order on twice the LSB; -0.15 at 255 keeps
    # the end points on the ideal line
    first = stepped(2.5e-3, 0.01, {64: 0.45, 192: -0.3, 255: -0.15})
    second = stepped(5e-3, 0.0, {64: -0.3, 192: 0.45, 255: -0.15})
    write_sweep("linearity_two_curves.txt", [first, second])

    # bow of 0.8 LSB at mid-scale against the end-point line
    bow = 2.5e-3 * (CODES + 3.2 * CODES * (255 - CODES) / 255 ** 2)
    write_sweep("linearity_bow.txt", [bow])

    # T4 1 % heavy and B4 2 % light, so that the weighted errors add to zero
    errors = np.zeros(12)
    errors[4], errors[8] = -0.02, 0.01
    write_sweep("linearity_lines.txt", [line_curve(errors)])

    write_sweep("linearity_short.txt", [first[:255]], CODES[:255])
    write_sweep("linearity_falling.txt", [first[::-1]])


if __name__ == "__main__":
    main()
