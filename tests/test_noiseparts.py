"""Per-device noise prints and their contributor groups."""

from pathlib import Path

import pytest

from meas import noiseparts as parts

CASES = Path(__file__).parent / "cases" / "noise"


def test_two_resistor_divider():
    # 1 kohm over 2 kohm, read at the middle: an ngspice print (typed in from a run of that divider)
    devices = parts.read_print(CASES / "two_resistors.txt")
    assert set(devices) == {"r1", "r2"}
    assert devices["r1"] == pytest.approx(2.714248e-09)
    # each resistor's share: 4kT R (R_other / (R1 + R2))^2 -> r1 : r2 = 1k x 4 : 2k x 1 = 2 : 1 in power
    assert devices["r1"] ** 2 / devices["r2"] ** 2 == pytest.approx(2.0, rel=1e-5)


def test_groups_sum_powers_by_first_match():
    devices = {"n.xtca.xa.xmn0.nsg13_lv_nmos": 3.0, "n.xtca.xrf0.nr1": 4.0, "rs_p": 1.0, "n.xsw.xms00.n": 2.0}
    out = parts.groups(devices, [("tca", r"xtca\.xa\."), ("rf", r"xtca\.xrf"), ("tca_all", r"xtca")])
    assert out == {"tca": 9.0, "rf": 16.0, "tca_all": 0.0, "other": 5.0}


@pytest.mark.parametrize("name", ["wrong_total.txt", "garbled.txt", "missing.txt"])
def test_bad_prints_fail(name):
    with pytest.raises(parts.NoisePrintError):
        parts.read_print(CASES / name)


def _listed(name):
    rows = [line.split() for line in (CASES / name).read_text().splitlines() if line and not line.startswith("#")]
    assert rows and all(len(row) == 2 for row in rows)
    return rows


@pytest.mark.parametrize("name", ["devices_single_ended.txt", "devices_differential.txt"])
def test_noise_bench_groups_hold_for_both_buffer_pairs(name):
    # the noise bench's patterns put each device of either buffer pair's netlist into its own contributor group
    from tests.bench_module import load
    bench = load("noise")
    rows = _listed(name)
    for device, group in rows:
        found = parts.groups({device: 1.0}, bench.GROUPS)
        assert found[group] == 1.0, f"{device} lands in {[g for g, v in found.items() if v]}, not {group}"
    # and every one of the bench's groups is a member of one of the model's budget groups
    from model import nf as model_nf
    members = {m for group in model_nf.BUDGET.values() for m in group}
    assert {g for g, _ in bench.GROUPS} <= members and "other" in members
