# ==============================================================================
# waveform.py : reader for ngspice wrdata waveform files
# ==============================================================================

import math
import os

import numpy as np


class WaveformError(ValueError):
    pass


class Waveform:
    def __init__(self, path, names, data):
        self.path  = path
        self.names = names
        self.data  = data

    @property
    def time(self):
        return self.data[:, 0]

    def __getitem__(self, name):
        if name not in self.names:
            raise WaveformError(f"{self.path}: no column '{name}' (has {', '.join(self.names)})")
        return self.data[:, self.names.index(name)]

    def __contains__(self, name):
        return name in self.names


def _number(path, line_number, text):
    try:
        value = float(text)
    except ValueError:
        raise WaveformError(f"{path}: line {line_number}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise WaveformError(f"{path}: line {line_number}: '{text}' is not a finite number")
    return value


def read_wrdata(path):
    path = os.fspath(path)
    if not os.path.isfile(path):
        raise WaveformError(f"{path}: no such waveform file")
    with open(path) as handle:
        lines = [(number, line.split()) for number, line in enumerate(handle, 1) if line.strip()]
    if not lines:
        raise WaveformError(f"{path}: empty waveform file")

    # header
    header_number, names = lines[0]
    if names[0] != "time":
        raise WaveformError(f"{path}: line {header_number}: no header of names starting with 'time'")
    if len(set(names)) != len(names):
        raise WaveformError(f"{path}: line {header_number}: repeated column name")

    # rows
    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(names):
            raise WaveformError(
                f"{path}: line {number}: {len(fields)} columns, header has {len(names)}")
        rows.append([_number(path, number, field) for field in fields])
    if not rows:
        raise WaveformError(f"{path}: header but no data rows")

    # time order
    data = np.array(rows)
    steps = np.diff(data[:, 0])
    if np.any(steps <= 0):
        bad = lines[1 + int(np.argmax(steps <= 0)) + 1][0]
        raise WaveformError(f"{path}: line {bad}: time does not increase")
    return Waveform(path, names, data)
