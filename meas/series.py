"""The one check of a sampled series that every measurement starts from."""

import numpy as np


def checked(x, y, least=2, y_type=float, error=ValueError):
    """x and y as arrays: one-dimensional, of equal length (at least `least`), finite, x rising strictly."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=y_type)
    if x.ndim != 1 or x.shape != y.shape or len(x) < least:
        raise error(f"need two equal one-dimensional series of at least {least} samples")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise error("the series hold a non-finite value")
    if np.any(np.diff(x) <= 0):
        raise error("the abscissa must rise strictly")
    return x, y
