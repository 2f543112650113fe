# Waveform file reader

import os

import numpy as np


class WaveError(Exception):
    pass


def load_columns(path, columns, min_rows=100):
    """The named columns of a file written by ngspice's wrdata with wr_vecnames."""
    if not os.path.isfile(path):
        raise WaveError(f"{path} not found")

    # Read the header line and the data
    with open(path) as handle:
        names = handle.readline().split()
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise WaveError(f"{path}: unreadable data ({error})") from None

    missing = [name for name in columns if name not in names]
    if missing:
        raise WaveError(f"{path}: missing columns {missing}")
    if data.shape[0] < min_rows or data.shape[1] != len(names):
        raise WaveError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns")
    if not np.all(np.isfinite(data)):
        raise WaveError(f"{path}: values that are not finite")

    wave = {name: data[:, names.index(name)] for name in columns}
    if np.any(np.diff(wave["time"]) <= 0):
        raise WaveError(f"{path}: time does not increase")
    return wave
