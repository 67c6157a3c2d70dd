"""INL and DNL of DAC transfer curves against the line through their end points."""

import argparse
import sys

import numpy as np

from hensta.waves import WaveError, read_wrdata

CODES = 256


class LinearityError(ValueError):
    """A transfer curve that is too short, not finite, flat or falling."""


def check_curve(curve, codes=CODES):
    values = np.asarray(curve, dtype=float)
    if values.ndim != 1:
        raise LinearityError(f"a transfer curve is one vector, not shape {values.shape}")
    if codes is not None and len(values) != codes:
        raise LinearityError(f"{len(values)} codes, expected {codes}")
    if len(values) < 3:
        raise LinearityError("fewer than three codes")
    if not np.all(np.isfinite(values)):
        raise LinearityError("the curve holds a value that is not finite")
    if values[-1] <= values[0]:
        raise LinearityError(f"full scale {values[-1] - values[0]:.4g} is not positive")
    return values


def endpoint_lsb(curve, codes=CODES):
    values = check_curve(curve, codes)
    return (values[-1] - values[0]) / (len(values) - 1)


def dnl(curve, codes=CODES):
    """DNL of codes 1 to N-1 in LSB of the end-point line; index k - 1 holds code k."""
    values = check_curve(curve, codes)
    return np.diff(values) / endpoint_lsb(values, codes) - 1


def inl(curve, codes=CODES):
    """INL of codes 0 to N-1 in LSB, against the line through the first and last code."""
    values = check_curve(curve, codes)
    return (values - values[0]) / endpoint_lsb(values, codes) - np.arange(len(values))


def worst(errors):
    """The signed value of largest magnitude, and its index."""
    values = np.asarray(errors, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise LinearityError("no finite values to take the worst of")
    index = int(np.argmax(np.abs(values)))
    return float(values[index]), index


def percentile(values, share=99):
    """The share-th percentile, linear between ranks as numpy takes it."""
    data = np.asarray(values, dtype=float)
    if data.size == 0 or not np.all(np.isfinite(data)):
        raise LinearityError("no finite values to take a percentile of")
    if not 0 <= share <= 100:
        raise LinearityError(f"percentile {share} is outside 0 to 100")
    return float(np.percentile(data, share))


def instance_worsts(curves, codes=CODES):
    """Worst |DNL| and worst |INL| of every curve (one a row)."""
    rows = np.asarray(curves, dtype=float)
    if rows.ndim != 2 or rows.shape[0] == 0:
        raise LinearityError(f"expected one curve a row, got shape {rows.shape}")
    worst_dnl = np.array([abs(worst(dnl(row, codes))[0]) for row in rows])
    worst_inl = np.array([abs(worst(inl(row, codes))[0]) for row in rows])
    return worst_dnl, worst_inl


def line_errors(curve, states, weights):
    """Relative error of each DAC line against its weight, by least squares over every code.

    states holds one row a code and one 0/1 column a line. The unit is the fitted full scale
    over the sum of the weights, so the weighted errors add to zero. Also returns the largest
    residual of the fit in units, which says how well line weights alone describe the curve.
    """
    values = np.asarray(curve, dtype=float)
    on = np.asarray(states, dtype=float)
    weight = np.asarray(weights, dtype=float)
    if on.ndim != 2 or on.shape != (len(values), len(weight)):
        raise LinearityError(f"line states of shape {on.shape} for {len(values)} codes and {len(weight)} lines")
    if not np.all(np.isfinite(values)):
        raise LinearityError("the curve holds a value that is not finite")
    design = np.column_stack([np.ones(len(values)), on])
    if np.linalg.matrix_rank(design) < design.shape[1]:
        raise LinearityError("the codes do not set every line apart")
    fit, _, _, _ = np.linalg.lstsq(design, values, rcond=None)
    steps = fit[1:]
    unit = steps.sum() / weight.sum()
    if unit <= 0:
        raise LinearityError(f"unit step {unit:.4g} is not positive")
    residual = float(np.max(np.abs(design @ fit - values)) / unit)
    return steps / (weight * unit) - 1, unit, residual


def read_transfers(path, names, codes=CODES):
    """Curves of a wrdata table from a DC sweep over the codes, one row a name."""
    try:
        sweep, waves = read_wrdata(path, names)
    except WaveError as error:
        raise LinearityError(str(error)) from error
    if len(sweep) != codes or not np.allclose(sweep, np.arange(codes), atol=1e-6):
        raise LinearityError(f"{path}: the sweep is not codes 0 to {codes - 1}")
    return np.array([waves[name] for name in names])


def plot(curves, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.2), sharex=True, dpi=100)
    codes = np.arange(len(curves[0]))
    for row in curves:
        top.plot(codes[1:], dnl(row, len(codes)), color="tab:blue", linestyle="none", marker=".",
                 markersize=1, alpha=0.3)
        bottom.plot(codes, inl(row, len(codes)), color="tab:red", linewidth=0.3, alpha=0.25)
    for axis, limit, name in ((top, 0.5, "DNL (LSB)"), (bottom, 1.0, "INL (LSB)")):
        axis.axhline(limit, color="black", linewidth=0.6, linestyle="--")
        axis.axhline(-limit, color="black", linewidth=0.6, linestyle="--")
        axis.set_ylabel(name)
        axis.grid(True, linewidth=0.3)
    bottom.set_xlabel("code")
    bottom.set_xlim(0, len(codes) - 1)
    top.set_title(f"{len(curves)} model instances, slow corner", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("file", help="wrdata table of the instances' VDAC over codes 0 to 255")
    parser.add_argument("--count", type=int, default=200, help="instances in the table")
    parser.add_argument("--plot", help="PNG to write with every instance's DNL and INL")
    arguments = parser.parse_args(argv)
    names = [f"vdac{index}" for index in range(1, arguments.count + 1)]
    try:
        curves = read_transfers(arguments.file, names)
        worst_dnl, worst_inl = instance_worsts(curves)
        if arguments.plot:
            plot(curves, arguments.plot)
    except LinearityError as error:
        print(f"linearity: {error}", file=sys.stderr)
        return 1
    print(f"dnl_p99_lsb = {percentile(worst_dnl):.4f}")
    print(f"inl_p99_lsb = {percentile(worst_inl):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
