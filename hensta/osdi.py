"""The Verilog-A model compiled by OpenVAF into a bench's own run folder."""

import os
import subprocess

SOURCE = os.path.join("model", "hensta.va")


class ModelBuildError(RuntimeError):
    """OpenVAF is missing or did not compile the model."""


def compile_model(directory, source=SOURCE):
    """Compile source (relative to the project's root) into directory and return the OSDI path.

    Each bench compiles the model of the tree it runs in, so a planted fault applied to a copy
    of the project is simulated with that copy's model and never with an older build.
    """
    if not os.path.isfile(source):
        raise ModelBuildError(f"{source} is missing")
    target = os.path.join(os.path.abspath(directory), "hensta.osdi")
    try:
        result = subprocess.run(["openvaf", source, "-o", target], capture_output=True, text=True,
                                timeout=300)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise ModelBuildError(f"openvaf: {error}") from error
    if result.returncode != 0 or not os.path.isfile(target):
        raise ModelBuildError(f"openvaf exited with {result.returncode}: {result.stderr.strip()[-400:]}")
    return target
