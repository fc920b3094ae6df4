"""The source's own output noise in a frozen-switch .noise run of the mixer (ngspice has no periodic noise).

With the switches frozen in phase k, node k feeds b0 and node k+4 feeds b4, and the output noise is that of a
time-invariant circuit. The RF source's share of it is worked out from the two measured transfers: each side's
50 ohm reaches the differential buffer current through |h_rf| (the RF deck's .ac) and the output through the
transimpedance |z_t| (the baseband deck's .ac). The noise factor built on it (the folding factor, the 290 K
reference and the parts that frozen switches can't show) is model/nf.py's.
"""

import math

K_BOLTZMANN = 1.380649e-23


def source_density(z_t, h_rf, kelvin, r_side=50.0):
    """Output density (V^2/Hz) of the RF source's own noise in one frozen phase: each side's resistor r_side,
    4 k T r_side, reaches the differential buffer current through the transfer h_rf (A/V, from the balanced
    drive: a side alone drives the same |h_rf|, the two sides independent, so 2 x 4 k T r_side |h_rf|^2, the
    4 k T x 100 ohm of the balanced source), and the output through the transimpedance z_t (V/A)."""
    for name, value in (("z_t", z_t), ("h_rf", h_rf), ("kelvin", kelvin), ("r_side", r_side)):
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"{name} must be positive and finite, got {value!r}")
    return z_t ** 2 * 2 * 4 * K_BOLTZMANN * kelvin * r_side * h_rf ** 2
