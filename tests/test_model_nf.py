"""Known answers of the noise factor from its terms (model/nf.py)."""

import math

import numpy as np
import pytest

from model import nf, switchnoise

K_B = 1.380649e-23
SRC = np.full(8, 1e-16)
SWITCH = {"beta_max": 5e-3, "v_eff": 0.6, "slope": 20e9, "t_lo": 1 / 399.5e6, "g_max": 5e-3, "f0": 3e9}
NO_SWITCH_Z = 0.0   # |Z_T|^2 = 0 takes the switch terms out


def parts(totals=SRC, sources=SRC, groups=None, s_cb=0.0, gains=(0, 0, 0, 0), z_t2=NO_SWITCH_Z, kelvin=290.0, n=8):
    return nf.noise_factor(totals, sources, groups or {"other": float(np.mean(totals - sources))}, s_cb, gains,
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
    # gains (2, 1, 0, 0): 2 (4 + 1) s_cb = 10 s_cb; with s_cb = ref / 10 the ring part is 1
    k = math.pi ** 2 / (64 * math.sin(math.pi / 8) ** 2)
    ref = 1e-16 / k
    p = parts(s_cb=ref / 10, gains=(2, 1, 0, 0))
    assert p["ring"] == pytest.approx(1.0, rel=1e-9)
    # swapped order of the gains gives the same, a doubled s_cb twice the part
    assert parts(s_cb=ref / 10, gains=(0, 0, 1, 2))["ring"] == pytest.approx(1.0, rel=1e-9)
    assert parts(s_cb=ref / 5, gains=(2, 1, 0, 0))["ring"] == pytest.approx(2.0, rel=1e-9)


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
    p = parts(totals=SRC * (1 + 1 / k), groups={"a": 1e-16 / k}, s_cb=1e-18, gains=(1, 1, 0, 0), z_t2=1e8)
    assert sum(nf.shares_pct(p).values()) == pytest.approx(100.0, rel=1e-9)


@pytest.mark.parametrize("case", [
    {"totals": np.full(7, 1e-16), "sources": np.full(7, 1e-16)},   # a phase missing
    {"totals": np.full(8, 1e-16), "sources": np.full(8, 2e-16)},   # source over total
    {"totals": np.array([1e-16] * 7 + [np.nan])},
    {"groups": {"source": 1e-17}},
    {"groups": {"a": 1e-12}},                                      # groups that don't add up to the added noise
    {"s_cb": -1e-18},
    {"gains": (1, 0, 0)},
    {"kelvin": 0.0},
])
def test_garbled_terms_fail(case):
    args = {"totals": SRC * 1.5, "sources": SRC, "groups": {"a": 0.5e-16}, "s_cb": 0.0, "gains": (0, 0, 0, 0),
            "z_t2": 1e8, "kelvin": 300.0}
    args.update(case)
    with pytest.raises(ValueError):
        nf.noise_factor(args["totals"], args["sources"], args["groups"], args["s_cb"], args["gains"], SWITCH,
                        args["z_t2"], args["kelvin"])


def test_missing_switch_figure_fails():
    with pytest.raises(ValueError):
        nf.switch_densities({k: v for k, v in SWITCH.items() if k != "slope"}, 1e8, 290.0)


def test_same_f_as_the_noise_benchs_combination():
    # meas/nf.py factor_parts (the noise bench's frozen estimate) with the ring and switch densities worked out here
    # apart: the model's function gives the same parts from the same terms (unequal phases, a hot run)
    from meas import nf as meas_nf
    rng = np.random.default_rng(7)
    sources = 1e-16 * (1 + rng.random(8))
    totals = sources * (3 + rng.random(8))
    kelvin, z2, s_cb, gains = 358.15, 2.5e7, 4e-17, (5.0, 2.0, 0.3, 0.25)
    s = SWITCH
    direct = z2 * switchnoise.direct(kelvin, 1.0, 8, s["beta_max"], s["v_eff"], s["slope"], s["t_lo"])
    indirect = z2 * switchnoise.indirect(kelvin, 1.0, 8, SWITCH["g_max"], SWITCH["f0"], 1 / SWITCH["t_lo"])
    bench = meas_nf.factor_parts(totals, sources, extras={"ring": 2 * sum(g * g for g in gains) * s_cb,
                                 "switch_direct": direct, "switch_indirect": indirect}, kelvin=kelvin)
    added = float(np.mean(totals - sources))
    p = nf.noise_factor(totals, sources, {"tca_units": 0.6 * added, "other": 0.4 * added}, s_cb, gains, SWITCH, z2,
                        kelvin)
    for name in ("source", "added", "ring", "switch_direct", "switch_indirect"):
        assert p[name] == pytest.approx(bench[name], rel=1e-12)
    assert p["F"] == pytest.approx(sum(bench.values()), rel=1e-12)
