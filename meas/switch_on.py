"""The switch on-conductance deck's record (benches/switch_on.sp, sw.txt): two rows, the gate at vdd - 50 mV and at
vdd, each the gate's offset from vdd (V), the 29-unit node's switch conductance and the 12-unit node's (S)."""

import numpy as np


def read(path):
    """(offsets, g29, g12) as arrays of two, the gate rising; a record of another shape, not finite, out of order or
    with a conductance that is not positive and rising with the gate raises ValueError."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape != (2, 3) or not np.all(np.isfinite(data)) or not data[0, 0] < data[1, 0]:
        raise ValueError(f"{path}: expected two gate voltages, rising, and two conductances, got {data.shape}")
    offsets, g29, g12 = data.T
    if not (np.all(g29 > 0) and np.all(g12 > 0) and g29[1] > g29[0] and g12[1] > g12[0]):
        raise ValueError(f"{path}: switch conductances must be positive and rise with the gate: {data.tolist()}")
    return offsets, g29, g12
