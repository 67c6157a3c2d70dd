"""Plots and output-range figures for doc/datasheet.md, from fresh bench runs."""

import argparse
import glob
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from hensta import area, settle, transfer  # noqa: E402
from hensta.waves import WaveError, read_wrdata  # noqa: E402

CONFIG = "signoff/hensta.toml"
CORNERS = ("tt", "slow", "fast")
FIGURE = re.compile(r"^\s*(bottom_mv|top_v|headroom_v)\s*=\s*(\S+)\s*$")

# (bench, corner, extra arguments)
RUNS = [("transfer", corner, []) for corner in CORNERS] + \
       [("swing", corner, []) for corner in CORNERS] + \
       [("settle", "tt", ["--at", "gain=4"]),
        ("stability", "tt", ["--at", "gain=4", "--at", "cload=20p"])]


def folder(out, bench, corner):
    return os.path.join(out, f"{bench}_{corner}")


def run(out, bench, corner, extra):
    target = folder(out, bench, corner)
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "-j", "1", "--out", target] + extra
    done = subprocess.run(command, capture_output=True, text=True)
    with open(target + ".log", "w") as handle:
        handle.write(done.stdout + done.stderr)
    return bench, corner, done.returncode


def only(pattern):
    """The one file that a run left under pattern."""
    found = sorted(glob.glob(pattern))
    if len(found) != 1:
        raise WaveError(f"{pattern}: {len(found)} files, expected one")
    return found[0]


def read_swing(path):
    values = {}
    for line in open(path).read().splitlines():
        match = FIGURE.match(line)
        if match:
            values[match.group(1)] = float(match.group(2))
    if len(values) != 3:
        raise WaveError(f"{path}: {sorted(values)} printed, expected bottom_mv, top_v and headroom_v")
    return values


def plot_transfer(out, png):
    figure, axes = plt.subplots(figsize=(6, 3.2))
    for corner, marker in zip(CORNERS, "os^"):
        path = only(os.path.join(folder(out, "transfer", corner), "spec", "transfer", corner, "transfer.txt"))
        time, waves = read_wrdata(path, ["out", "clk", "code", "gain", "vddref"])
        points = transfer.samples(time, waves)
        for gain, fill in ((4, "full"), (2, "none")):
            codes = [code for code, g, _ in points if g == gain]
            errors = [(vout - gain * transfer.FULL_SCALE * code / 256) / transfer.lsb(gain)
                      for code, g, vout in points if g == gain]
            axes.plot(codes, errors, marker, fillstyle=fill, label=f"{corner}, gain {gain}")
    axes.axhline(0, color="grey", linewidth=0.5)
    axes.set_xlabel("code")
    axes.set_ylabel("error at OUT (LSB of the range)")
    axes.set_xlim(0, 256)
    axes.legend(fontsize=6, ncol=3)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(png, dpi=110)
    plt.close(figure)


def plot_settling(out, png):
    path = only(os.path.join(folder(out, "settle", "tt"), "spec", "settle", "tt_gain_4.0", "settle.txt"))
    time, waves, gain, band, results = settle.steps(path)
    figure, axes = plt.subplots(1, 2, figsize=(6.5, 3), sharey=False)
    for axis, (edge, settling, final) in zip(axes, results):
        window = (time >= edge - 0.1e-6) & (time <= edge + 1.2e-6)
        axis.plot((time[window] - edge) * 1e6, waves["out"][window], linewidth=1)
        axis.axhspan(final - band, final + band, color="green", alpha=0.3)
        axis.axvline(settling * 1e6, color="red", linewidth=0.8)
        axis.set_xlabel("time after CLK (us)")
        axis.set_title(f"settled in {settling * 1e6:.3f} us", fontsize=8)
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("OUT (V)")
    figure.tight_layout()
    figure.savefig(png, dpi=110)
    plt.close(figure)


def plot_loop(out, png):
    path = only(os.path.join(folder(out, "stability", "tt"), "spec", "stability", "tt_cload_20p_gain_4.0", "loop.txt"))
    frequency, waves = read_wrdata(path, ["db", "deg"])
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(6, 4), sharex=True)
    magnitude.semilogx(frequency, waves["db"])
    magnitude.axhline(0, color="grey", linewidth=0.5)
    magnitude.set_ylabel("loop gain (dB)")
    phase.semilogx(frequency, waves["deg"])
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    for axis in (magnitude, phase):
        axis.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(png, dpi=110)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/datasheet")
    parser.add_argument("--doc", default="doc")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--reuse", action="store_true", help="plot an earlier run's results")
    args = parser.parse_args(argv)

    if not args.reuse:
        os.makedirs(args.out, exist_ok=True)
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            done = list(pool.map(lambda job: run(args.out, *job), RUNS))
        failed = [f"{bench} at {corner}" for bench, corner, code in done if code != 0]
        if failed:
            print(f"datasheet: runs failed: {', '.join(failed)}", file=sys.stderr)
            return 1

    try:
        plot_transfer(args.out, os.path.join(args.doc, "transfer_error.png"))
        plot_settling(args.out, os.path.join(args.doc, "settling.png"))
        plot_loop(args.out, os.path.join(args.doc, "loop_gain.png"))
        print("| Corner | OUT at code 0, gain 2 | OUT at code 255, gain 4 | Below VDDA |")
        print("|---|---|---|---|")
        for corner in CORNERS:
            values = read_swing(os.path.join(folder(args.out, "swing", corner), "spec", "swing", corner, "run.log"))
            print(f"| {corner} | {values['bottom_mv']:.1f} mV | {values['top_v']:.3f} V | "
                  f"{values['headroom_v']:.3f} V |")
        print("device footprints counted from the netlists, before routing:")
        area.main([])
    except (WaveError, OSError, ValueError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
