"""Known answers of the noise factor from its terms (model/nf.py)."""

import math

import numpy as np
import pytest

from model import nf, switchnoise

K_B = 1.380649e-23
SRC = np.full(8, 1e-16)
SWITCH = {"beta_max": 5e-3, "v_eff": 0.6, "slope": 20e9, "t_lo": 1 / 399.5e6, "g_max": 5e-3, "f0": 3e9}
NO_SWITCH_Z = 0.0   # |Z_T|^2 = 0 takes the switch terms out


def parts(totals=SRC, sources=SRC, groups=None, s_diff=0.0, gains=(0, 0, 0, 0), z_t2=NO_SWITCH_Z, kelvin=290.0, n=8):
    return nf.noise_factor(totals, sources, groups or {"other": float(np.mean(totals - sources))}, s_diff, gains,
                           SWITCH, z_t2, kelvin, n)


def test_a_noiseless_mixer_reads_the_folding_factor():
    assert nf.nf_db(parts()) == pytest.approx(0.22, abs=0.005)
    src4 = np.full(4, 1e-16)
    assert nf.nf_db(parts(src4, src4, n=4)) == pytest.approx(0.91, abs=0.005)


def test_added_noise_equal_to_the_reference_adds_one():
    # total = source (1 + 1/K): the added part is exactly 1, F = K + 1
    k = math.pi ** 2 / (64 * math.sin(math.pi / 8) ** 2)
    p = parts(totals=SRC * (1 + 1 / k), groups={"a": 0.75e-16 / k, "b": 0.25e-16 / k})
    assert p["added"] == pytest.approx(1.0, rel=1e-9)
    assert p["F"] == pytest.approx(k + 1, rel=1e-9)
    assert p["groups"]["a"] == pytest.approx(0.75, rel=1e-9) and p["groups"]["b"] == pytest.approx(0.25, rel=1e-9)


def test_hot_run_refers_the_source_to_290_k():
    # at 580 K the source's density is twice its 290 K value: the same densities then mean half the reference,
    # so an added density equal to the source's doubles its part (a factor of 2 in the temperature caught)
    cold = parts(totals=SRC * 2, groups={"other": 1e-16})
    hot = parts(totals=SRC * 2, groups={"other": 1e-16}, kelvin=580.0)
    assert hot["added"] == pytest.approx(2 * cold["added"], rel=1e-9)
    assert hot["source"] == pytest.approx(cold["source"], rel=1e-9)


def test_ring_part_known_answer():
    # gains (2, 1, 0, 0): (4 + 1) s_diff = 5 s_diff; with s_diff = ref / 5 the ring part is 1
    k = math.pi ** 2 / (64 * math.sin(math.pi / 8) ** 2)
    ref = 1e-16 / k
    p = parts(s_diff=ref / 5, gains=(2, 1, 0, 0))
    assert p["ring"] == pytest.approx(1.0, rel=1e-9)
    # swapped order of the gains gives the same, a doubled s_diff twice the part
    assert parts(s_diff=ref / 5, gains=(0, 0, 1, 2))["ring"] == pytest.approx(1.0, rel=1e-9)
    assert parts(s_diff=2 * ref / 5, gains=(2, 1, 0, 0))["ring"] == pytest.approx(2.0, rel=1e-9)


def test_switch_parts_are_the_papers_eq_9_and_14():
    k = math.pi ** 2 / (64 * math.sin(math.pi / 8) ** 2)
    ref = 1e-16 / k
    z2 = 1e8
    p = parts(z_t2=z2)
    s = SWITCH
    direct = 4 * K_B * 290 * (16 / 3) * (8 / math.pi) * s["beta_max"] * s["v_eff"] ** 2 / (s["slope"] * s["t_lo"])
    x = (1 / s["t_lo"]) / s["f0"]
    indirect = 4 * K_B * 290 * s["g_max"] * (16 / math.pi ** 2) * x * (1 - math.exp(-2 * math.pi / (8 * x)))
    assert p["switch_direct"] == pytest.approx(z2 * direct / ref, rel=1e-9)
    assert p["switch_indirect"] == pytest.approx(z2 * indirect / ref, rel=1e-9)
    assert p["switch_direct"] == pytest.approx(z2 * switchnoise.direct(290, 1, 8, 5e-3, 0.6, 20e9, 1 / 399.5e6) / ref)
    assert p["F"] == pytest.approx(p["source"] + p["switch_direct"] + p["switch_indirect"], rel=1e-12)


def test_shares_sum_to_100_pct():
    k = math.pi ** 2 / (64 * math.sin(math.pi / 8) ** 2)
    p = parts(totals=SRC * (1 + 1 / k), groups={"a": 1e-16 / k}, s_diff=1e-18, gains=(1, 1, 0, 0), z_t2=1e8)
    assert sum(nf.shares_pct(p).values()) == pytest.approx(100.0, rel=1e-9)


@pytest.mark.parametrize("case", [
    {"totals": np.full(7, 1e-16), "sources": np.full(7, 1e-16)},   # a phase missing
    {"totals": np.full(8, 1e-16), "sources": np.full(8, 2e-16)},   # source over total
    {"totals": np.array([1e-16] * 7 + [np.nan])},
    {"groups": {"source": 1e-17}},
    {"groups": {"a": 1e-12}},                                      # groups that don't add up to the added noise
    {"s_diff": -1e-18},
    {"gains": (1, 0, 0)},
    {"kelvin": 0.0},
])
def test_garbled_terms_fail(case):
    args = {"totals": SRC * 1.5, "sources": SRC, "groups": {"a": 0.5e-16}, "s_diff": 0.0, "gains": (0, 0, 0, 0),
            "z_t2": 1e8, "kelvin": 300.0}
    args.update(case)
    with pytest.raises(ValueError):
        nf.noise_factor(args["totals"], args["sources"], args["groups"], args["s_diff"], args["gains"], SWITCH,
                        args["z_t2"], args["kelvin"])


def test_missing_switch_figure_fails():
    with pytest.raises(ValueError):
        nf.switch_densities({k: v for k, v in SWITCH.items() if k != "slope"}, 1e8, 290.0)


def test_double_total_adds_3_db_to_the_frozen_estimate():
    assert nf.frozen_nf_db(parts(totals=SRC * 2, groups={"other": 1e-16})) - nf.frozen_nf_db(parts()) == \
        pytest.approx(10 * math.log10(2), abs=1e-9)


def test_ring_density_sums_the_squared_gains():
    assert nf.ring_density(25e-18, [15, 0, 0, 0]) == pytest.approx(225 * 25e-18, abs=0)
    assert nf.ring_density(25e-18, [0, 3, 0, 4]) == pytest.approx(25 * 25e-18, abs=0)
    assert nf.ring_density(50e-18, [4, 0, 3, 0]) == pytest.approx(2 * 25 * 25e-18, abs=0)


def test_garbled_ring_raises():
    with pytest.raises(ValueError):
        nf.ring_density(1e-18, [1, 2, 3])
    with pytest.raises(ValueError):
        nf.ring_density(float("nan"), [1, 2, 3, 4])


def test_referred_to_290_kelvin_at_two_temperatures():
    k = math.pi ** 2 / (64 * math.sin(math.pi / 8) ** 2)
    # added noise equal to the source's share at 290 K: F = K (1 + 1) at 290 K
    assert nf.nf_db(parts(totals=SRC * 2, groups={"other": 1e-16})) == pytest.approx(10 * math.log10(2 * k))
    # the same added density in a run at 358.15 K, whose source share is 358.15/290 larger: F = K (1 + 358.15/290)
    hot = SRC * 358.15 / 290
    p = parts(totals=hot + SRC * 358.15 / 290, sources=hot, groups={"other": float(hot[0])}, kelvin=358.15)
    assert nf.nf_db(p) == pytest.approx(10 * math.log10(k * (1 + 358.15 / 290)))
    # at 253.15 K (-20 C): F = K (1 + 253.15/290), below the reading at the run's own temperature
    cold = SRC * 253.15 / 290
    p = parts(totals=2 * cold, sources=cold, groups={"other": float(cold[0])}, kelvin=253.15)
    assert nf.nf_db(p) == pytest.approx(10 * math.log10(k * (1 + 253.15 / 290)))


BENCH_GROUPS = ("tca_units", "r_f", "tca_coupling", "bias", "switches_frozen", "buffer_amplifiers", "buffer_paths",
                "buffer_loads", "buffer_cmfb", "buffer_other", "other")


def test_budget_groups_sum_their_members():
    # unequal parts, every contributor group of the bench present: each budget group is the sum of its own
    k = math.pi ** 2 / (64 * math.sin(math.pi / 8) ** 2)
    ref = 1e-16 / k
    density = {name: (i + 1) * 0.01e-16 for i, name in enumerate(BENCH_GROUPS)}
    added = sum(density.values())
    p = parts(totals=SRC + added, groups=density, s_diff=ref / 5, gains=(2, 1, 0, 0), z_t2=1e8)
    b = nf.budget(p)
    g = p["groups"]
    assert b["source"] == pytest.approx(k, rel=1e-12)
    assert b["tca"] == pytest.approx(g["tca_units"] + g["r_f"] + g["tca_coupling"], rel=1e-12)
    assert b["tca"] == pytest.approx((0.01 + 0.02 + 0.03) * k, rel=1e-9)
    assert b["switches"] == pytest.approx(g["switches_frozen"] + p["switch_direct"] + p["switch_indirect"], rel=1e-12)
    assert b["buffers"] == pytest.approx((0.06 + 0.07 + 0.08 + 0.09 + 0.10) * k, rel=1e-9)
    assert b["ring"] == pytest.approx(1.0, rel=1e-9)
    assert b["bias"] == pytest.approx(0.04 * k, rel=1e-9) and b["other"] == pytest.approx(0.11 * k, rel=1e-9)
    # the budget groups hold all of F
    assert sum(b.values()) == pytest.approx(p["F"], rel=1e-12)


def test_budget_refuses_a_stray_or_missing_group():
    density = {name: 1e-18 for name in BENCH_GROUPS}
    stray = dict(density, amplifier_x=1e-18)
    with pytest.raises(ValueError):
        nf.budget(parts(totals=SRC + sum(stray.values()), groups=stray))
    short = {name: 1e-18 for name in BENCH_GROUPS if name != "r_f"}
    with pytest.raises(ValueError):
        nf.budget(parts(totals=SRC + sum(short.values()), groups=short))
