"""Node gm files of the .ac benches: one row of `wrdata` with one frequency column (wr_singlescale), then the real
and imaginary part of each of the eight node transconductances g0..g7 (S), as benches/tca.sp writes them; row()
reads any such one-row file of complex values (the model bench's impedances and admittances too)."""

from pathlib import Path

import numpy as np

NODES = 8


def row(path, freq, count):
    """count complex values of a one-row wrdata file (frequency first) written at freq (Hz); a missing file raises
    OSError."""
    path = Path(path)
    data = np.loadtxt(path, ndmin=2)
    if data.shape != (1, 1 + 2 * count) or not np.all(np.isfinite(data)):
        raise ValueError(f"{path.name}: expected one row of frequency and {count} complex values, got {data.shape}")
    if abs(data[0, 0] / freq - 1) > 1e-6:
        raise ValueError(f"{path.name}: written at {data[0, 0]:g} Hz, not {freq:g} Hz")
    return data[0, 1::2] + 1j * data[0, 2::2]


def read(path, freq):
    """The eight complex node gm (S) of the file at path, which must hold one row written at freq (Hz)."""
    try:
        gm = row(path, freq, NODES)
    except OSError as err:
        raise ValueError(f"{Path(path).name}: no node gm ({err})") from err
    if np.any(gm == 0):
        raise ValueError(f"{path.name}: a node gm is zero")
    return gm
