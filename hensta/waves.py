"""Readers for the waveform files that ngspice writes (wrdata tables and raw files)."""

import numpy as np


class WaveError(ValueError):
    """A waveform file that is missing, empty or not what the bench should have written."""


def read_wrdata(path, names):
    """Read a wrdata table of len(names) vectors; returns time and a dict of vectors.

    wrdata writes one (time, value) column pair per vector.
    """
    try:
        data = np.loadtxt(path, ndmin=2)
    except OSError as error:
        raise WaveError(f"{path}: cannot read ({error})") from error
    except ValueError as error:
        raise WaveError(f"{path}: not a numeric wrdata table ({error})") from error
    if data.shape[0] < 2:
        raise WaveError(f"{path}: fewer than two time points")
    if data.shape[1] != 2 * len(names):
        raise WaveError(f"{path}: {data.shape[1]} columns, expected {2 * len(names)} for {names}")
    time = data[:, 0]
    if not np.all(np.diff(time) >= 0):
        raise WaveError(f"{path}: time is not monotonic")
    return time, {name: data[:, 2 * index + 1] for index, name in enumerate(names)}


def read_raw(path, plot="transient"):
    """Read the last plot whose name contains `plot` from an ngspice raw file.

    Binary and ASCII raw files are both accepted. Returns (time, {lowercase name: vector}).
    """
    try:
        blob = open(path, "rb").read()
    except OSError as error:
        raise WaveError(f"{path}: cannot read ({error})") from error
    plots = []
    position = 0
    while position < len(blob):
        header = {}
        names = []
        while True:
            end = blob.find(b"\n", position)
            if end < 0:
                raise WaveError(f"{path}: header cut off")
            line = blob[position:end].decode("latin-1").rstrip("\r")
            position = end + 1
            key, _, value = line.partition(":")
            key = key.strip().lower()
            if key == "variables":
                count = int(header.get("no. variables", "0"))
                if count < 1:
                    raise WaveError(f"{path}: no variables")
                for _ in range(count):
                    end = blob.find(b"\n", position)
                    fields = blob[position:end].decode("latin-1").split()
                    position = end + 1
                    if len(fields) < 3:
                        raise WaveError(f"{path}: bad variable line {fields}")
                    names.append(fields[1].lower())
                continue
            if key in ("binary", "values"):
                break
            if key:
                header[key] = value.strip()
        points = int(header.get("no. points", "-1"))
        if points < 0:
            raise WaveError(f"{path}: no point count")
        flags = header.get("flags", "real").lower()
        if "complex" in flags:
            raise WaveError(f"{path}: complex plots are not read here")
        width = len(names)
        if key == "binary":
            size = points * width * 8
            if position + size > len(blob):
                raise WaveError(f"{path}: binary data cut off")
            values = np.frombuffer(blob[position:position + size], dtype="<f8").reshape(points, width)
            position += size
        else:
            numbers = []
            while len(numbers) < points * width:
                end = blob.find(b"\n", position)
                if end < 0:
                    end = len(blob)
                fields = blob[position:end].decode("latin-1").split()
                position = end + 1
                if not fields:
                    if position >= len(blob):
                        break
                    continue
                if len(numbers) % width == 0:
                    fields = fields[1:]
                try:
                    numbers.extend(float(field) for field in fields)
                except ValueError as error:
                    raise WaveError(f"{path}: bad value in {fields}") from error
            if len(numbers) != points * width:
                raise WaveError(f"{path}: ASCII data cut off")
            values = np.array(numbers).reshape(points, width)
        plots.append((header.get("plotname", "").lower(), names, values))
        while position < len(blob) and blob[position:position + 1] in (b"\n", b"\r"):
            position += 1
    chosen = [entry for entry in plots if plot in entry[0]]
    if not chosen:
        raise WaveError(f"{path}: no '{plot}' plot among {[entry[0] for entry in plots]}")
    _, names, values = chosen[-1]
    if names[0] != "time":
        raise WaveError(f"{path}: first variable is {names[0]}, not time")
    if values.shape[0] < 2:
        raise WaveError(f"{path}: fewer than two time points")
    vectors = {}
    for index, name in enumerate(names):
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        vectors[name] = values[:, index]
    return values[:, 0], vectors
