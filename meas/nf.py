"""DSB noise figure estimate of the mixer from frozen-switch .noise runs (ngspice has no periodic noise).

With the switches frozen in phase k, node k feeds b0 and node k+4 feeds b4, and the output noise is that of a
time-invariant circuit.  Averaged over the eight phases it is the time average of the running mixer's
cyclostationary output noise, which holds every harmonic's folded share (Parseval).  The DSB reference is the
source noise that converts at the wanted harmonic only: the frozen average of the source's own share divided by
the folding factor K = pi^2 / (N^2 sin^2(pi/N)) (the white-noise paper, section 3).  So

    F = K (S_total / S_source) + (S_ring + S_switch) / (S_source / K)

where the extra terms are output noise densities that frozen switches can't show: the CB input noise carried
round the switch ring (its gain measured with the LO running; model/nf.py ring_density), and the paper's switch
terms.  Baseband noise is
inside S_total and so takes the factor K too, which overstates it by K (0.22 dB at N = 8).

A noise figure is referred to T0 = 290 K: a run at another temperature T holds the source's noise at T, so the
source's share is taken out of S_total and put back scaled by T0 / T, and the reference is scaled likewise.
"""

import math

import numpy as np

from model.hrm import noise_ratio

K_BOLTZMANN = 1.380649e-23
T0 = 290.0


def tca_term(gamma, g_tot, r_source=100.0):
    """Noise factor of the TCAs alone, 1 + gamma G_tot / (8 R_s G_c^2) with G_c = 0.093 G_tot: the I output
    takes node k's noise only in phases k and k + 4 (review finding R2)."""
    if not (gamma > 0 and g_tot > 0 and r_source > 0):
        raise ValueError("gamma, G_tot and R_s must be positive")
    g_c = 0.093 * g_tot
    return 1 + gamma * g_tot / (8 * r_source * g_c ** 2)


def _positive(name, values):
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise ValueError(f"{name} must hold positive finite noise densities, got {values!r}")
    return values


def _checked(total, source, n, extras, kelvin):
    total, source = _positive("total", total), _positive("source", source)
    if total.shape != (n,) or source.shape != (n,):
        raise ValueError(f"need one value per phase: {n} of each")
    if np.any(source > total * (1 + 1e-9)):
        raise ValueError("the source's share exceeds the total noise")
    for value in extras:
        if not (math.isfinite(value) and value >= 0):
            raise ValueError("extra noise must be a finite density, 0 or more")
    if not (math.isfinite(kelvin) and kelvin > 0):
        raise ValueError("the run's temperature must be a positive number of kelvin")
    return total, source


def factor_parts(total, source, n=8, extras=None, kelvin=T0):
    """The noise factor split into its parts, referred to T0 = 290 K: {'source': K, 'added': the frozen runs'
    own noise, NAME: each extra output density (V^2/Hz) that frozen switches can't show}.  total and source are
    per-phase output densities (V^2/Hz) of a run at `kelvin`, everything noisy and the source's share alone."""
    extras = dict(extras or {})
    total, source = _checked(total, source, n, extras.values(), kelvin)
    k = noise_ratio(n)
    source_t0 = source * (T0 / kelvin)
    reference = source_t0.mean() / k  # the source's noise converted at the wanted harmonic alone, both sidebands
    parts = {"source": source_t0.mean() / reference, "added": (total - source).mean() / reference}
    parts.update({name: value / reference for name, value in extras.items()})
    return parts


def frozen_nf_db(total, source, n=8, extra=0.0, kelvin=T0):
    """DSB NF in dB, referred to 290 K, from the per-phase output noise densities (V^2/Hz) with everything noisy
    (total) and the source's own share (source), one value per frozen phase, of a run at `kelvin`, plus extra
    output density (V^2/Hz) from terms that frozen switches can't show."""
    return 10 * math.log10(sum(factor_parts(total, source, n, {"extra": extra}, kelvin).values()))


def source_density(z_t, h_rf, kelvin, r_side=50.0):
    """Output density (V^2/Hz) of the RF source's own noise in one frozen phase: each side's resistor r_side,
    4 k T r_side, reaches the differential buffer current through the transfer h_rf (A/V, from the balanced
    drive: a side alone drives the same |h_rf|, the two sides independent, so 2 x 4 k T r_side |h_rf|^2, the
    4 k T x 100 ohm of the balanced source), and the output through the transimpedance z_t (V/A)."""
    for name, value in (("z_t", z_t), ("h_rf", h_rf), ("kelvin", kelvin), ("r_side", r_side)):
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"{name} must be positive and finite, got {value!r}")
    return z_t ** 2 * 2 * 4 * K_BOLTZMANN * kelvin * r_side * h_rf ** 2
