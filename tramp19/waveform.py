# ============================================================================
# waveform.py    Strict readers for ngspice wrdata and meta files
# ============================================================================
import math
import re
from pathlib import Path

import numpy as np

STOP_TOLERANCE = 1e-6

_NUMBER = r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?"
_NUMBER_FIELD = re.compile(_NUMBER)
_NUMBER_ROW = re.compile(rf"[ \t]*(?:{_NUMBER}[ \t]+)*{_NUMBER}[ \t]*")
_NON_FINITE = {"nan", "inf", "infinity"}
_META_LINE = re.compile(r"\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*")


class WaveformError(Exception):
    """A result file or a measurement taken from it cannot be trusted."""


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------
def _read_text(path):
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: file not found")
    try:
        return path.read_bytes().decode("ascii")
    except UnicodeDecodeError:
        raise WaveformError(f"{path}: not plain ASCII text") from None


def _number(field, where):
    if _NUMBER_FIELD.fullmatch(field):
        value = float(field)
        if math.isfinite(value):
            return value
        raise WaveformError(f"{where}: non-finite value {field!r}")
    if field.lower().lstrip("+-") in _NON_FINITE:
        raise WaveformError(f"{where}: non-finite value {field!r}")
    raise WaveformError(f"{where}: {field!r} is not a number")


def _column_slices(path, header, columns):
    found = {}
    for name in columns:
        key = name.lower()
        positions = [index for index, label in enumerate(header) if label == key]
        if not positions:
            raise WaveformError(f"{path}: no column {name!r} in header")
        if len(positions) == 1:
            found[name] = positions
        elif len(positions) == 2 and positions[1] == positions[0] + 1:
            found[name] = positions
        else:
            raise WaveformError(f"{path}: column {name!r} appears {len(positions)} times")
    return found


# ----------------------------------------------------------------------------
# wrdata files
# ----------------------------------------------------------------------------
def read_waveform(path, columns, stop=None, scale="time"):
    """Named columns of a wrdata file written with wr_singlescale and
    wr_vecnames, as numpy arrays keyed by name and by the scale column.
    A name that heads two adjacent columns is read as complex."""
    text = _read_text(path)
    if not text.strip():
        raise WaveformError(f"{path}: empty file")

    # ngspice ends every row with a newline, so a missing one means the
    # file was cut inside its last row, possibly inside a number
    if not text.endswith("\n"):
        raise WaveformError(f"{path}: last line is incomplete (file cut mid-line)")

    lines = text.rstrip("\n").split("\n")
    header = [label.lower() for label in lines[0].split()]
    if not header or _NUMBER_FIELD.fullmatch(header[0]):
        raise WaveformError(f"{path}: first line is not a header of column names")
    if header[0] != scale:
        raise WaveformError(f"{path}: first column is {header[0]!r}, expected {scale}")
    slices = _column_slices(path, header, columns)

    # data rows
    width = len(header)
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != width:
            if not fields:
                raise WaveformError(f"{path}: line {number} is blank")
            raise WaveformError(f"{path}: line {number} has {len(fields)} fields, "
                                f"header has {width}")
        if not _NUMBER_ROW.fullmatch(line):
            for column, field in enumerate(fields, start=1):
                _number(field, f"{path}: line {number}, column {column}")
        rows.append(fields)
    if not rows:
        raise WaveformError(f"{path}: no data rows")
    data = np.array(rows, dtype=float)
    if not np.all(np.isfinite(data)):
        row, column = np.argwhere(~np.isfinite(data))[0]
        raise WaveformError(f"{path}: line {row + 2}, column {column + 1}: non-finite value "
                            f"{rows[row][column]!r}")

    # scale
    axis = data[:, 0]
    steps = np.diff(axis)
    if np.any(steps <= 0):
        row = int(np.argmax(steps <= 0)) + 3
        raise WaveformError(f"{path}: {scale} does not increase at line {row}")
    if stop is not None and axis[-1] < stop - STOP_TOLERANCE * abs(stop):
        raise WaveformError(f"{path}: {scale} ends at {axis[-1]:.6g}, short of {stop:.6g} "
                            "(run aborted?)")

    result = {scale: axis}
    for name, positions in slices.items():
        if len(positions) == 2:
            result[name] = data[:, positions[0]] + 1j * data[:, positions[1]]
        else:
            result[name] = data[:, positions[0]]
    return result


# ----------------------------------------------------------------------------
# Meta files
# ----------------------------------------------------------------------------
def read_meta(path, keys):
    """Values of the 'key = value' lines that a bench echoes beside its data.
    Every key asked for must be present once with a finite number."""
    text = _read_text(path)
    fields = {}
    lines = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        match = _META_LINE.fullmatch(line)
        if not match:
            raise WaveformError(f"{path}: line {number} is not 'key = value': {line.strip()!r}")
        key, field = match.groups()
        if key in fields:
            raise WaveformError(f"{path}: key {key!r} given twice")
        fields[key] = field
        lines[key] = number

    missing = [key for key in keys if key not in fields]
    if missing:
        raise WaveformError(f"{path}: missing key(s) {', '.join(missing)}")
    return {key: _number(fields[key], f"{path}: line {lines[key]}, {key}") for key in keys}
