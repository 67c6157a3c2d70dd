"""ngspice in batch mode on a deck written into a run folder."""

import os
import re
import subprocess

# ngspice carries on after many failures, so its log is searched for them
FAILURES = re.compile(r"error|failed|timestep too small|aborted|singular matrix|no convergence|"
                      r"cannot|can't|not found|unknown", re.IGNORECASE)


class SimulationError(RuntimeError):
    """An ngspice run that did not finish, failed or ran no analysis."""


def check_log(text):
    """Raise on the first line of an ngspice log that reports a failure."""
    for line in text.splitlines():
        if FAILURES.search(line):
            raise SimulationError(f"ngspice: {line.strip()}")
    if "Simulation executed" not in text and "No. of Data Rows" not in text:
        raise SimulationError("ngspice ran no analysis")


def run_deck(directory, name, deck, timeout):
    """Write NAME.sp in directory, run it there and return its checked log, also kept as NAME.log."""
    path = os.path.join(directory, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(deck)
    try:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=directory, capture_output=True,
                                text=True, timeout=timeout)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise SimulationError(f"{name}: ngspice did not finish ({error})") from error
    log = result.stdout + result.stderr
    with open(os.path.join(directory, f"{name}.log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {result.returncode}")
    try:
        check_log(log)
    except SimulationError as error:
        raise SimulationError(f"{name}: {error}") from error
    return log
