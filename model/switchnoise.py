"""White noise of the switches of an N-phase current-commutating passive HRM, after L. Lubich, "White noise in
harmonic rejecting current commutating passive FET mixers", section 3.

Both terms are single-sided PSDs (A^2/Hz) of the differential current i_j - i_(j+N/2) into one pair of current
buffers (virtual grounds), with the switches scaled like their transconductors (beta_i = beta_max sin(2 pi i/N +
phi0)).

Direct (section 3.1, eq. 9): during each on-overlap the closing and opening switches form a low-ohmic path
between neighbouring buffer inputs; with linear LO edges of slope S,

    S_direct = 4 k T gamma (16/3) (N/pi) beta_max V_eff^2 / (S T_LO).

Indirect (section 3.2, eq. 14): the switch conductance g_i and the node capacitance C_i form a high-pass filter
with corner f0 = g_i / (2 pi C_i), equal on every node,

    S_indirect = 4 k T gamma g_max (2N/pi^2) (f_LO/f0) [1 - exp(-(2 pi/N) f0/f_LO)].

beta_max and g_max are those of the 'unity' switch, whose weight sin(...) is 1: the widest switch's divided by
its weight.
"""

import math

K_BOLTZMANN = 1.380649e-23


def _positive(**values):
    for name, value in values.items():
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise ValueError(f"{name} must be a positive finite number, got {value!r}")


def direct(kelvin, gamma, n, beta_max, v_eff, slope, t_lo):
    """Eq. 9: the direct switch noise, A^2/Hz. beta_max in A/V^2, v_eff in V, slope in V/s, t_lo in s."""
    _positive(kelvin=kelvin, gamma=gamma, n=n, beta_max=beta_max, v_eff=v_eff, slope=slope, t_lo=t_lo)
    return 4 * K_BOLTZMANN * kelvin * gamma * (16 / 3) * (n / math.pi) * beta_max * v_eff ** 2 / (slope * t_lo)


def indirect(kelvin, gamma, n, g_max, f0, f_lo):
    """Eq. 14: the indirect switch noise, A^2/Hz. g_max in S, f0 = g_i / (2 pi C_i) and f_lo in Hz."""
    _positive(kelvin=kelvin, gamma=gamma, n=n, g_max=g_max, f0=f0, f_lo=f_lo)
    x = f_lo / f0
    return 4 * K_BOLTZMANN * kelvin * gamma * g_max * (2 * n / math.pi ** 2) * x * (1 - math.exp(-2 * math.pi / (n * x)))


def corner_frequency(g_on, c_node):
    """f0 = g / (2 pi C) of one node: its switch's on-conductance against the node's capacitance."""
    _positive(g_on=g_on, c_node=c_node)
    return g_on / (2 * math.pi * c_node)
