"""Guards of the whole-IP decks (review finding R9): a dead bias or a stopped LO gives failing figures."""

import math
import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from meas import guards
from tests.project_copy import copy_project

ROOT = Path(__file__).resolve().parents[1]
T_LO = 1 / guards.F_LO


def lo_waves(t, order=range(8), stopped=False):
    """Eight LO phases as 0..1.2 V squares, phase k high over [k, k+1) T_LO/8 (+-9 ps overlap)."""
    waves = np.zeros((8, len(t)))
    for slot, k in enumerate(order):
        phase = (t / T_LO - slot / 8) % 1.0
        high = (phase < 1 / 8 + 9e-12 / T_LO) | (phase > 1 - 9e-12 / T_LO)
        waves[k] = np.where(high, 1.2, 0.0) if not stopped else (1.2 if k == 7 else 0.0)
    return waves


T = np.arange(0, 40e-9, 1e-12)
GOOD_OUTS = [(np.full_like(T, 0.58), np.full_like(T, 0.56))] * 2


def tripped(found):
    return [name for name, _, ok in found if not ok]


def test_healthy_ip_passes_every_guard():
    assert tripped(guards.check(2.6, T, GOOD_OUTS, lo_waves(T), 10e-9, 35e-9)) == []


def test_dead_bias_trips():
    assert tripped(guards.check(0.02, T, GOOD_OUTS, lo_waves(T), 10e-9, 35e-9)) == ["iq_op_ma"]
    assert tripped(guards.check(3.4, T, GOOD_OUTS, lo_waves(T), 10e-9, 35e-9)) == ["iq_op_ma"]


def test_stopped_lo_trips():
    found = tripped(guards.check(2.6, T, GOOD_OUTS, lo_waves(T, stopped=True), 10e-9, 35e-9))
    assert "lo_order_errors" in found


def test_swapped_phases_trip():
    order = [0, 1, 2, 4, 3, 5, 6, 7]
    assert "lo_order_errors" in tripped(guards.check(2.6, T, GOOD_OUTS, lo_waves(T, order), 10e-9, 35e-9))


def test_output_common_mode_out_of_window_trips():
    low = [(np.full_like(T, 0.05), np.full_like(T, 0.05))] + GOOD_OUTS[1:]
    assert tripped(guards.check(2.6, T, low, lo_waves(T), 10e-9, 35e-9)) == ["vcm0_v"]


def test_tripped_guard_replaces_figures(capsys):
    ok = guards.report([("iq_op_ma", 0.0, False)], {"offset_mv": 0.1}, {"offset_mv": 999})
    text = capsys.readouterr().out
    assert not ok and "offset_mv = 999" in text and "offset_mv = 0.1" not in text


def test_garbled_op_file_raises(tmp_path):
    (tmp_path / "guard_op.txt").write_text("nonsense\n")
    with pytest.raises(ValueError):
        guards.read_op(tmp_path / "guard_op.txt")


def test_offset_deck_with_the_bias_forced_off_prints_failing_figures(tmp_path):
    """The offset bench itself, in a copy, with its en source at 0 V (the bias off) and a shortened settling
    time: the guards must trip and offset_mv must read as failing, not as a small offset."""
    assert shutil.which("signoff") and shutil.which("ngspice"), "signoff and ngspice are needed"
    copy = copy_project(tmp_path / "copy")
    deck = (copy / "benches/offset.sp").read_text()
    stimulus = (copy / "benches/stimulus.inc").read_text()
    assert "Ven en 0 {vdd}" in stimulus and "let tsettle = 35e-9" in deck
    (copy / "benches/stimulus.inc").write_text(stimulus.replace("Ven en 0 {vdd}", "Ven en 0 0"))
    deck = deck.replace("let tsettle = 35e-9", "let tsettle = 10e-9")
    (copy / "benches/offset.sp").write_text(deck)
    done = subprocess.run(["signoff", "sim", "signoff/lufhr8.toml", "offset", "--corner", "tt", "--samples", "0"],
                          cwd=copy, capture_output=True, text=True, env=os.environ | {"HOME": str(tmp_path)})
    text = done.stdout + done.stderr
    assert "iq_op_ma" in text, text[-2000:]
    assert "offset_mv=999" in text.replace(" ", ""), text[-2000:]


def test_hand_current_follows_the_rsil_corner():
    # 61 x 25 uA of the TCA at hdr_m = 60 and 1.081 mA for the rest; 51 x 25 uA at hdr_m = 50
    assert guards.hand_iq_ma("typ", params={"hdr_m": 60}) == pytest.approx(2.606)
    assert guards.hand_iq_ma("typ", params={"hdr_m": 50}) == pytest.approx(2.356)
    assert guards.hand_iq_ma("bcs", params={"hdr_m": 60}) == pytest.approx(2.606 * (7.0 / 6.02) ** 2)
    assert guards.hand_iq_ma("typ") == pytest.approx(guards.hand_iq_ma("typ", params=guards.tca_params()))
    assert guards.hand_iq_ma("wcs") < guards.hand_iq_ma("typ") < guards.hand_iq_ma("bcs")
    # 3.6 mA is a healthy core at least rsil, an overdriven one at typical
    assert tripped(guards.check(3.6, T, GOOD_OUTS, lo_waves(T), 10e-9, 35e-9, "bcs")) == []
    assert tripped(guards.check(3.6, T, GOOD_OUTS, lo_waves(T), 10e-9, 35e-9, "typ")) == ["iq_op_ma"]
    with pytest.raises(ValueError):
        guards.hand_iq_ma("nominal")


def test_core_current_follows_rsil_and_supply():
    assert guards.core_current("typ", 1.2) == pytest.approx(28.7e-6, rel=1e-12)
    assert guards.core_current("bcs", 1.2) == pytest.approx(28.7e-6 * (7.0 / 6.02) ** 2, rel=1e-12)
    assert guards.core_current("typ", "1.32") == pytest.approx(28.7e-6 * 1.066, rel=1e-12)
    # the ff, 1.08 V, 85 C, rsil wcs crossing delivers 23.9 uA: within 25 % of its hand value
    assert abs(23.9e-6 / guards.core_current("wcs", 1.08) - 1) < 0.25
    with pytest.raises(ValueError):
        guards.core_current("nominal")



# ---- the transconductors' absolute (design law 11) ----------------------------------------------------------------
TCA_LINE = (".subckt tca rfp rfn t0 t1 t2 t3 t4 t5 t6 t7 itca vdd vss cin_w=8.11u cout_w=5.6u rf_l=370.1u\n"
            "+ rf12_w=0.5u rf29_w=1.21u hdr_m=50\n")
TCA_PARAMS = {"cin_w": 8.11e-6, "cout_w": 5.6e-6, "hdr_m": 50.0}
UNIT_GM = np.array([12, 29, 29, 12, 12, 29, 29, 12]) / 164   # shares of the sum of the node gm, as weighted


def test_tca_parameters_are_read_from_the_subckt_line(tmp_path):
    path = tmp_path / "tca.spice"
    path.write_text("* tca\n" + TCA_LINE + "XMHD itca itca vdd vdd sg13_lv_pmos w=40u l=0.5u\n.ends tca\n")
    found = guards.tca_params(path)
    assert found["cin_w"] == pytest.approx(8.11e-6) and found["cout_w"] == pytest.approx(5.6e-6)
    assert found["hdr_m"] == 50 and found["rf_l"] == pytest.approx(370.1e-6) and found["rf29_w"] == pytest.approx(1.21e-6)
    assert guards.si_value("1meg") == 1e6 and guards.si_value("2.5f") == pytest.approx(2.5e-15)
    # a missing parameter, a value that is not a number, no tca at all: each raises
    for text in (TCA_LINE.replace(" hdr_m=50", ""), TCA_LINE.replace("cin_w=8.11u", "cin_w={2*w}"), "* none\n"):
        path.write_text(text)
        with pytest.raises(ValueError):
            guards.tca_params(path)
    # the project's own netlist holds every size the hand values take
    assert {"cin_w", "cout_w", "hdr_m"} <= set(guards.tca_params())


def test_hand_tca_current_follows_the_header_ratio_and_the_core():
    # (hdr_m + 1) I_ref: 51 x 28.7 uA = 1.4637 mA at typical rsil, 1.2 V
    assert guards.hand_itca("typ", 1.2, TCA_PARAMS) == pytest.approx(1.4637e-3, rel=1e-4)
    assert guards.hand_itca("typ", 1.2, TCA_PARAMS | {"hdr_m": 60.0}) == pytest.approx(61 * 28.7e-6, rel=1e-9)
    assert guards.hand_itca("bcs", 1.2, TCA_PARAMS) == pytest.approx(1.4637e-3 * (7 / 6.02) ** 2, rel=1e-4)


def test_hand_gm_sum_known_numbers():
    # 1.4637 mA: the units carry 50/51 of it, 1.4350 mA, at 38.4 /V; Cin = 1.5 fF/um2 x 8.11^2 + 0.04 fF/um x 4 x 8.11
    # = 99.96 fF against Cgg 13.05 fF: 0.8845 of the pin on the gate; Cout = 47.94 fF against C_o 9.97 fF: 0.8278;
    # times 0.64: 25.82 mS
    hand = guards.hand_gtot(1.4637e-3, 27, TCA_PARAMS)
    assert hand == pytest.approx(1.4350e-3 * 38.4 * 0.8845 * 0.8278 * 0.64, rel=1e-3)
    assert hand == pytest.approx(25.82e-3, rel=1e-3)
    # it follows Cin, the current and the temperature (gm/ID as 1/T)
    assert guards.hand_gtot(1.4637e-3, 27, TCA_PARAMS | {"cin_w": 8.11e-6 * 2 ** 0.5}) == pytest.approx(
        hand * (2 * 99.96 / (2 * 99.96 + 13.05)) / 0.8845, rel=2e-3)
    assert guards.hand_gtot(2 * 1.4637e-3, 27, TCA_PARAMS) == pytest.approx(2 * hand, rel=1e-12)
    assert guards.hand_gtot(1.4637e-3, 85, TCA_PARAMS) == pytest.approx(hand * 300.15 / 358.15, rel=1e-12)
    with pytest.raises(ValueError):
        guards.hand_gtot(float("nan"), 27, TCA_PARAMS)


def tca_tripped(itca, gtot):
    return tripped(guards.tca_check(itca, gtot * UNIT_GM, "typ", 1.2, 27, TCA_PARAMS))


def test_tca_guard_passes_a_live_stage_and_trips_either_way():
    hand_i = guards.hand_itca("typ", 1.2, TCA_PARAMS)
    hand_g = guards.hand_gtot(hand_i, 27, TCA_PARAMS)
    assert tca_tripped(hand_i, hand_g) == []
    assert tca_tripped(hand_i * 1.2, hand_g * 1.2 * 0.8) == []
    # the bench's failing case: the bias off leaves 0.3 uA and 2.35 mS through the passive path
    assert tca_tripped(0.3e-6, 2.35e-3) == ["itca_over_hand", "gtot_over_hand"]
    assert tca_tripped(0.0, 2.35e-3) == ["itca_over_hand", "gtot_over_hand"]
    for factor in (0.7, 1.3):   # 30 % off either way, current or gm
        assert tca_tripped(hand_i * factor, hand_g * factor) == ["itca_over_hand"]
        assert tca_tripped(hand_i, hand_g * factor) == ["gtot_over_hand"]
    with pytest.raises(ValueError):
        guards.tca_check(hand_i, [1e-3] * 7, "typ", 1.2, 27, TCA_PARAMS)

# ---- settledness (review finding B10) -------------------------------------------------------------------------
TS = np.arange(0, 282e-9, 5e-12)
MIX_START, MIX_STOP = 30e-9, 280e-9
IF_TONES = (4e6, 8e6, 12e6)


def if_tones(t):
    """What a running mixer puts on its I output: 4, 8 and 12 MHz tones, tens of mV, on a DC offset."""
    return (3e-3 + 25e-3 * np.cos(2 * np.pi * 4e6 * t + 0.4) + 0.3e-3 * np.cos(2 * np.pi * 8e6 * t - 1.0)
            + 0.2e-3 * np.cos(2 * np.pi * 12e6 * t + 2.0))


def tail(t, amp, tau, start):
    return amp * np.exp(-(t - start) / tau)


def test_settled_signal_with_tones_passes():
    found = guards.settledness(TS, [if_tones(TS)], MIX_START, MIX_STOP, guards.SETTLE_LIMIT_V["mixer"], IF_TONES)
    assert found[0][2] and found[0][1] < 1.0


def test_decaying_tail_under_tones_trips():
    # the failing case of B10: a 1 mV differential tail with tau 10 ns left at the window start
    wave = if_tones(TS) + tail(TS, 1e-3, 10e-9, MIX_START)
    found = guards.settledness(TS, [if_tones(TS), wave], MIX_START, MIX_STOP, guards.SETTLE_LIMIT_V["mixer"],
                               IF_TONES)
    assert [ok for _, _, ok in found] == [True, False]
    # first cycle's mean of the tail: A tau / T (1 - exp(-T / tau)) = 0.885 mV; the fit leaves it within 5%
    t_lo = 1 / guards.F_LO
    expected = 1e-3 * 10e-9 / t_lo * (1 - math.exp(-t_lo / 10e-9)) * 1e6
    assert found[1][1] == pytest.approx(expected, rel=0.05)


def test_drift_known_answer_without_tones():
    # a ramp of 1 uV/ns: the cycle means are its values at the cycle centres, (W - T_LO) apart
    ramp = 1e-3 + 1e-6 / 1e-9 * TS
    found = guards.settledness(TS, [ramp], MIX_START, MIX_STOP, 1.0)
    assert found[0][1] == pytest.approx((MIX_STOP - MIX_START - T_LO) * 1e3 * 1e6, rel=1e-3)
    # the offset deck's case: a 0.3 mV tail with tau 2 ns at the start of a 2-cycle window trips 0.1 mV,
    # the same tail at a third of that amplitude passes
    start, stop = 60e-9, 60e-9 + 2 * T_LO
    big = guards.settledness(TS, [tail(TS, 0.3e-3, 2e-9, start)], start, stop, guards.SETTLE_LIMIT_V["offset"])
    small = guards.settledness(TS, [tail(TS, 0.1e-3, 2e-9, start)], start, stop, guards.SETTLE_LIMIT_V["offset"])
    assert not big[0][2] and small[0][2]
    assert big[0][1] == pytest.approx(3 * small[0][1], rel=1e-6)


def test_settledness_refuses_short_or_outside_windows():
    with pytest.raises(ValueError):
        guards.settledness(TS, [if_tones(TS)], 30e-9, 30e-9 + 1.5 * T_LO, 1e-4)
    with pytest.raises(ValueError):
        guards.settledness(TS, [if_tones(TS)], 30e-9, 300e-9, 1e-4)
    with pytest.raises(ValueError):
        guards.settledness(TS, [if_tones(TS)[:-5]], 30e-9, 280e-9, 1e-4)


@pytest.mark.parametrize("drift_uv,ok", [(30.0, False), (15.0, True)])
def test_mixer_limit_is_20_uv(drift_uv, ok):
    # a slow ramp under the tones whose cycle means differ by drift_uv between the first and the last cycle
    slope = drift_uv * 1e-6 / (MIX_STOP - MIX_START - T_LO)
    wave = if_tones(TS) + slope * (TS - MIX_START)
    found = guards.settledness(TS, [wave], MIX_START, MIX_STOP, guards.SETTLE_LIMIT_V["mixer"], IF_TONES)
    assert found[0][2] is ok
