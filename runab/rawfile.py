import os
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from spicelib import RawRead

from runab import MeasurementError

DATA_MARKER = re.compile(rb"^(Binary|Values):\r?\n", re.MULTILINE)


class RawFileError(MeasurementError):
    """A raw file that is missing, empty, truncated or lacks a vector."""


@dataclass
class Waveforms:
    path: Path
    axis: np.ndarray
    vectors: dict


def resolve(name):
    """Place a relative raw file name in the bench's run folder (SIGNOFF_DIR) or the current one."""
    path = Path(name)
    if path.is_absolute():
        return path
    return Path(os.environ.get("SIGNOFF_DIR") or os.getcwd()) / path


def check_length(path):
    """Compare the data section with the size that the header announces.

    spicelib returns no plot at all for an empty file or one cut inside its header,
    so those cases are caught here before it is called.
    """
    if not path.is_file():
        raise RawFileError(f"{path}: no such raw file")
    content = path.read_bytes()
    if not content:
        raise RawFileError(f"{path}: raw file is empty")

    marker = DATA_MARKER.search(content)
    if marker is None:
        raise RawFileError(f"{path}: no Binary: or Values: line, the header is incomplete")
    header = content[:marker.start()].decode("utf-8", errors="replace")
    fields = {}
    for line in header.splitlines():
        key, _, value = line.partition(":")
        fields[key.strip().lower()] = value.strip()
    try:
        points = int(fields["no. points"])
        variables = int(fields["no. variables"])
        flags = fields["flags"].lower().split()
    except (KeyError, ValueError) as error:
        raise RawFileError(f"{path}: header lacks a valid {error} field") from error
    if points < 1 or variables < 2:
        raise RawFileError(f"{path}: header announces {points} points of {variables} variables")

    # ngspice stores every value as a double, or as two for complex plots
    if marker.group(1) == b"Binary":
        expected = points * variables * (16 if "complex" in flags else 8)
        found = len(content) - marker.end()
        if found < expected:
            raise RawFileError(f"{path}: truncated, {found} of {expected} data bytes present")
        if found > expected:
            raise RawFileError(f"{path}: {found - expected} bytes beyond the announced data, "
                               "more than one plot or a corrupt header")
    return points


def read(name, vectors, plot):
    """Read the named vectors and the axis of a one-plot ngspice raw file."""
    path = resolve(name)
    points = check_length(path)

    try:
        raw = RawRead(path, traces_to_read=None, dialect="ngspice", verbose=False)
        if raw.get_nr_plots() != 1:
            raise RawFileError(f"{path}: holds {raw.get_nr_plots()} plots, expected one")
        if raw.get_plot_name().lower() != plot.lower():
            raise RawFileError(f"{path}: holds a plot '{raw.get_plot_name()}', expected '{plot}'")

        stored = {trace.casefold(): trace for trace in raw.get_trace_names()}
        missing = [vector for vector in vectors if vector.casefold() not in stored]
        if missing:
            raise RawFileError(f"{path}: no vector {', '.join(missing)} "
                               f"(it holds {', '.join(raw.get_trace_names())})")

        # the axis is only loaded together with the first vector
        data = {vector: np.asarray(raw.get_wave(stored[vector.casefold()])) for vector in vectors}
        axis = np.asarray(raw.get_axis())
    except RawFileError:
        raise
    except Exception as error:
        raise RawFileError(f"{path}: spicelib cannot read it: {error}") from error

    # spicelib hands back the frequency axis of an AC plot as complex
    if np.iscomplexobj(axis):
        if np.any(axis.imag != 0):
            raise RawFileError(f"{path}: the axis has imaginary parts")
        axis = axis.real

    for label, values in [("axis", axis), *data.items()]:
        if values.shape != (points,):
            raise RawFileError(f"{path}: {label} has {values.size} points, the header announces {points}")
        if not np.all(np.isfinite(values)):
            raise RawFileError(f"{path}: {label} holds values that are not finite")
    return Waveforms(path, axis, data)
