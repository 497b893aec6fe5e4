"""Fits on simulated waveforms."""

import numpy as np


def sine_amplitude(time, value, frequency):
    """Amplitude of the component at a known frequency, with offset and linear drift fitted alongside.

    The record may hold less than one period; it must hold at least eight points.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.ndim != 1:
        raise ValueError("time and value must be one-dimensional and of equal length")
    if time.size < 8:
        raise ValueError(f"{time.size} points are too few for a sine fit")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(value)):
        raise ValueError("the record holds a value that is not a number")
    phase = 2 * np.pi * frequency * time
    centre = time - time.mean()
    basis = np.column_stack([np.sin(phase), np.cos(phase), np.ones_like(time), centre])
    coefficients, _, rank, _ = np.linalg.lstsq(basis, value, rcond=None)
    if rank < 4:
        raise ValueError("the record is too short to tell the sine from a drift")
    return float(np.hypot(coefficients[0], coefficients[1]))


def read_columns(path):
    """The columns of an ngspice wrdata file (time, value pairs), as arrays."""
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words:
                continue
            try:
                rows.append([float(word) for word in words])
            except ValueError:
                raise ValueError(f"{path}:{number}: not a row of numbers: {line.strip()!r}") from None
    if not rows:
        raise ValueError(f"{path} holds no data")
    if len({len(row) for row in rows}) != 1:
        raise ValueError(f"{path} has rows of different lengths")
    return np.array(rows).T
