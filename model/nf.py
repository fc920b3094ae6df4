"""DSB noise factor of the mixer from its terms, each part of F and each budget group's part beside the total.

The terms are those that the noise bench measures at the corner (ngspice has no periodic noise analysis, so F is an
estimate): with the switches frozen in each of the N phases, the output noise density at the I output with every
device noisy (total_k) and the source's own share (source_k); the frozen runs' noise summed per contributor group
(by device name), averaged over the phases; the pair's differential input noise S_v,diff (b_j - b_j+4) and the
gains from one pair's amplifier input to the four output pairs with the LO running (the ring); the switch core's figures for the white-noise paper's switch
terms; the pair's transimpedance |Z_T|^2 at the IF. Per L. Lubich, "White noise in harmonic rejecting current
commutating passive FET mixers", section 2, the frozen average holds white RF noise folded from every LO harmonic,
by K = pi^2 / (N^2 sin^2(pi/N)) against the wanted harmonic alone, so the DSB reference is the source's frozen share
divided by K, referred to T0 = 290 K (the run's source noise is at the corner's temperature T):

    ref = mean(source_k) (T0 / T) / K
    F = mean(source_k) (T0 / T) / ref  +  mean(total_k - source_k) / ref  +  (S_ring + S_direct + S_indirect) / ref
      =              K                 +           added                  +   ring + switch_direct + switch_indirect

with S_ring = sum(gain_p^2) S_v,diff (gain_p per volt of a differential step in series with one pair's amplifier
inputs, where its noise sits), and the paper's
section 3 switch terms at the output, |Z_T|^2 times eq. 9 (direct) and eq. 14 (indirect; f0 = g / (2 pi C_t)), with
gamma = 1 (a switch in deep triode is a resistor's 4 k T g). The 'added' part splits into the contributor groups,
each group's mean density over ref (the groups must add up to 'added' within 2 %). The baseband noise (buffers,
loads, CMFB at the IF) is in 'added' as its output density over ref, K S_bb / mean(source_k): that is its exact part
of F, since ref is the output density of the source's DSB noise.

The architecture's NF budget groups the parts (BUDGET): the source; the TCA units with R_f and their coupling
capacitors; the switches (the frozen switch group, eq. 9 and eq. 14); the buffers (amplifiers, sinks, loads and
cascodes, R_L and C_L, CMFB); the ring; the bias (the bias block and the TCA header); the rest.
"""

import math

import numpy as np

from model import switchnoise
from model.hrm import noise_ratio

T0 = 290.0
SWITCH_KEYS = ("beta_max", "v_eff", "slope", "t_lo", "g_max", "f0")
# each budget group of the architecture: the contributor groups of the frozen runs and the parts it sums
BUDGET = {
    "source": ("source",),
    "tca": ("tca_units", "r_f", "tca_coupling"),
    "switches": ("switches_frozen", "switch_direct", "switch_indirect"),
    "buffers": ("buffer_amplifiers", "buffer_paths", "buffer_loads", "buffer_cmfb", "buffer_other"),
    "ring": ("ring",),
    "bias": ("bias",),
    "other": ("other",),
}
TERMS = ("source", "ring", "switch_direct", "switch_indirect")   # the parts that are not contributor groups


def _densities(name, values, n):
    values = np.asarray(values, dtype=float)
    if values.shape != (n,) or not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise ValueError(f"{name} must hold {n} positive finite noise densities (one a phase), got {values!r}")
    return values


def _density(name, value):
    if not (isinstance(value, (int, float)) and math.isfinite(value) and value >= 0):
        raise ValueError(f"{name} must be a finite noise density, 0 or more, got {value!r}")
    return float(value)


def ring_density(s_diff, gains):
    """Output density (V^2/Hz) at one pair from the four pairs' differential input noise s_diff (V^2/Hz, b_j -
    b_j+4 of each pair) through the gains from one pair's amplifier input to the four output pairs (V/V per volt of
    a differential step in series with that amplifier's inputs, LO running): sum(gain^2) s_diff. By the rotary
    symmetry the four pairs' noise reaches one output through the same four gains that one pair's reaches the four
    outputs through."""
    s_diff = _density("S_v,diff", s_diff)
    gains = np.asarray(gains, dtype=float)
    if gains.shape != (4,) or not np.all(np.isfinite(gains)):
        raise ValueError(f"need the gains to the four output pairs, got {gains!r}")
    return float(np.sum(gains ** 2)) * s_diff


def switch_densities(switch, z_t2, kelvin, n=8, gamma=1.0):
    """(direct, indirect): the white-noise paper's switch terms (eq. 9, eq. 14) at the output, V^2/Hz: |Z_T|^2
    times each differential current density. switch holds beta_max (A/V^2) and g_max (S) of the 'unity' switch
    (the widest switch's over its weight), v_eff (V), the LO slope (V/s), t_lo (s) and f0 (Hz)."""
    missing = [key for key in SWITCH_KEYS if key not in switch]
    if missing:
        raise ValueError(f"switch terms need {', '.join(missing)}")
    z_t2 = _density("|Z_T|^2", z_t2)
    direct = switchnoise.direct(kelvin, gamma, n, switch["beta_max"], switch["v_eff"], switch["slope"], switch["t_lo"])
    indirect = switchnoise.indirect(kelvin, gamma, n, switch["g_max"], switch["f0"], 1 / switch["t_lo"])
    return z_t2 * direct, z_t2 * indirect


def noise_factor(totals, sources, groups, s_diff, ring_gains, switch, z_t2, kelvin, n=8):
    """The noise factor and its parts, referred to 290 K. Returns {'source': K, 'added': the frozen runs' own noise,
    'ring', 'switch_direct', 'switch_indirect', 'F'} and, under 'groups', each contributor group's part of 'added'.
    totals, sources: the frozen runs' output densities (V^2/Hz), one a phase; groups: {name: mean output density
    (V^2/Hz) over the phases} of the contributors other than the source; s_diff, ring_gains: the pair's differential
    input density and the ring's gains (ring_density); switch, z_t2: as switch_densities; kelvin: the run's temperature."""
    totals = _densities("totals", totals, n)
    sources = _densities("sources", sources, n)
    if np.any(sources > totals * (1 + 1e-9)):
        raise ValueError("the source's share exceeds the total noise")
    if not (isinstance(kelvin, (int, float)) and math.isfinite(kelvin) and kelvin > 0):
        raise ValueError(f"the run's temperature must be a positive number of kelvin, got {kelvin!r}")
    if not groups or "source" in groups:
        raise ValueError("groups must name the contributors other than the source, at least one")
    group_density = {name: _density(f"group {name}", value) for name, value in groups.items()}
    added = float(np.mean(totals - sources))
    if added > 0 and abs(sum(group_density.values()) / added - 1) > 0.02:
        raise ValueError(f"the groups add up to {sum(group_density.values()):.4g} V^2/Hz against {added:.4g} added")
    k = noise_ratio(n)
    source_t0 = float(np.mean(sources)) * T0 / kelvin
    ref = source_t0 / k   # the source's noise converted at the wanted harmonic alone, both sidebands, at 290 K
    direct, indirect = switch_densities(switch, z_t2, kelvin, n)
    parts = {"source": source_t0 / ref, "added": added / ref, "ring": ring_density(s_diff, ring_gains) / ref,
             "switch_direct": direct / ref, "switch_indirect": indirect / ref}
    parts["F"] = sum(parts.values())
    parts["groups"] = {name: value / ref for name, value in group_density.items()}
    return parts


def nf_db(parts):
    """10 log10 F."""
    return 10 * math.log10(parts["F"])


def frozen_nf_db(parts):
    """The frozen runs' estimate alone, 10 log10 (K + added): no ring and no switch terms."""
    return 10 * math.log10(parts["source"] + parts["added"])


def shares_pct(parts):
    """Each part's share of F in %: the source, each contributor group, the ring and the two switch terms."""
    f = parts["F"]
    out = {"source": 100 * parts["source"] / f}
    out.update({name: 100 * value / f for name, value in parts["groups"].items()})
    out.update({name: 100 * parts[name] / f for name in ("ring", "switch_direct", "switch_indirect")})
    return out   # the groups hold 'added' to within 2 %, so the shares sum to 100 % within that


def budget(parts):
    """Each budget group's part of F, in units of F: the sum of its contributor groups' and terms' parts (BUDGET).
    A contributor group that no budget group names, or a name that the parts lack, is an error."""
    known = {name for members in BUDGET.values() for name in members}
    stray = sorted(set(parts["groups"]) - known)
    if stray:
        raise ValueError(f"contributor groups outside the budget: {', '.join(stray)}")
    values = dict(parts["groups"])
    values.update({name: parts[name] for name in TERMS})
    missing = sorted(known - set(values))
    if missing:
        raise ValueError(f"the parts lack {', '.join(missing)}")
    return {group: sum(values[name] for name in members) for group, members in BUDGET.items()}
