"""Guards of the whole-IP decks (review finding R9): a dead bias or a stopped LO gives failing figures."""

import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from meas import guards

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
    assert tripped(guards.check(1.9, T, GOOD_OUTS, lo_waves(T), 10e-9, 35e-9)) == []


def test_dead_bias_trips():
    assert tripped(guards.check(0.02, T, GOOD_OUTS, lo_waves(T), 10e-9, 35e-9)) == ["iq_op_ma"]
    assert tripped(guards.check(2.9, T, GOOD_OUTS, lo_waves(T), 10e-9, 35e-9)) == ["iq_op_ma"]


def test_stopped_lo_trips():
    found = tripped(guards.check(1.9, T, GOOD_OUTS, lo_waves(T, stopped=True), 10e-9, 35e-9))
    assert "lo_order_errors" in found


def test_swapped_phases_trip():
    order = [0, 1, 2, 4, 3, 5, 6, 7]
    assert "lo_order_errors" in tripped(guards.check(1.9, T, GOOD_OUTS, lo_waves(T, order), 10e-9, 35e-9))


def test_output_common_mode_out_of_window_trips():
    low = [(np.full_like(T, 0.05), np.full_like(T, 0.05))] + GOOD_OUTS[1:]
    assert tripped(guards.check(1.9, T, low, lo_waves(T), 10e-9, 35e-9)) == ["vcm0_v"]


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
    copy = tmp_path / "copy"
    files = subprocess.run(["git", "ls-files", "-co", "--exclude-standard"], cwd=ROOT, capture_output=True,
                           text=True, check=True).stdout.split()
    for name in files:
        if not name.startswith("build/") and (ROOT / name).is_file():
            (copy / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(ROOT / name, copy / name)
    deck = (copy / "benches/offset.sp").read_text()
    assert "Ven en 0 {vdd}" in deck and "let tsettle = 80e-9" in deck
    deck = deck.replace("Ven en 0 {vdd}", "Ven en 0 0").replace("let tsettle = 80e-9", "let tsettle = 10e-9")
    (copy / "benches/offset.sp").write_text(deck)
    done = subprocess.run(["signoff", "sim", "signoff/lufhr8.toml", "offset", "--corner", "tt", "--samples", "0"],
                          cwd=copy, capture_output=True, text=True, env=os.environ | {"HOME": str(tmp_path)})
    text = done.stdout + done.stderr
    assert "iq_op_ma" in text, text[-2000:]
    assert "offset_mv=999" in text.replace(" ", ""), text[-2000:]


def test_hand_current_follows_the_rsil_corner():
    assert guards.hand_iq_ma("typ") == pytest.approx(2.14)
    assert guards.hand_iq_ma("bcs") == pytest.approx(2.14 * (7.0 / 6.02) ** 2)
    assert guards.hand_iq_ma("wcs") < guards.hand_iq_ma("typ") < guards.hand_iq_ma("bcs")
    # 3.0 mA is a healthy core at least rsil, an overdriven one at typical
    assert tripped(guards.check(3.0, T, GOOD_OUTS, lo_waves(T), 10e-9, 35e-9, "bcs")) == []
    assert tripped(guards.check(3.0, T, GOOD_OUTS, lo_waves(T), 10e-9, 35e-9, "typ")) == ["iq_op_ma"]
    with pytest.raises(ValueError):
        guards.hand_iq_ma("nominal")
