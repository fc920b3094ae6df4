"""benches/array_post.py and the comparison of benches/merge.py on synthetic wrdata folders."""

import math

import numpy as np
import pytest

from tests.bench_module import load



post = load("array_post")
merge = load("merge")
UNITS = np.array([12, 29, 29, 12, 12, 29, 29, 12], dtype=float)


def write_gm(folder, gm_rows, freqs=(403.5e6, 1206.5e6, 2009.5e6), itca_ma=1.46):
    (folder / "tca_op.txt").write_text(f"itca_op_ma = {itca_ma}\n")   # a live tca at typical (hand value 1.464 mA)
    lines = []
    for f, gm in zip(freqs, gm_rows):
        cur = -np.asarray(gm)  # the deck writes the current into the buffer, -gm v
        lines.append(" ".join([f"{f:.10e}"] + [f"{v:.10e}" for c in cur for v in (c.real, c.imag)]))
    (folder / "gm.txt").write_text("\n".join(lines) + "\n")


def test_ideal_weights(tmp_path):
    gm = UNITS * 0.16e-3 * np.exp(1j * 0.15)
    write_gm(tmp_path, [gm, gm * 0.9, gm * 0.8])
    out = post.figures(tmp_path)[1]
    assert out["ratio_err_pct"] == pytest.approx(0.0, abs=1e-6)
    assert out["gm_node1_ms"] == pytest.approx(29 * 0.16)
    assert out["hr3_db"] > 60  # only the 12:29 quantisation is left


def test_known_ratio_error_both_orders(tmp_path):
    base = UNITS * 0.16e-3
    for node, factor in ((1, 1.02), (0, 1 / 1.02)):  # a 29-unit node 2% high, or a 12-unit node 2% low
        gm = base.astype(complex).copy()
        gm[node] *= factor
        write_gm(tmp_path, [gm, base, base])
        out = post.figures(tmp_path)[1]
        assert out["ratio_err1_pct"] == pytest.approx(2.0, rel=1e-6)
        assert out["ratio_err3_pct"] == pytest.approx(0.0, abs=1e-9)
        assert out["ratio_err_pct"] == pytest.approx(2.0, rel=1e-6)


def test_phase_error_counts(tmp_path):
    gm = (UNITS * 0.16e-3).astype(complex)
    gm[3] *= np.exp(1j * math.radians(1.0))  # 1 degree on a 12-unit node: |e^-j1deg - 1| = 1.745%
    write_gm(tmp_path, [gm, gm, gm])
    assert post.figures(tmp_path)[1]["ratio_err_pct"] == pytest.approx(1.7453, rel=1e-3)


def test_third_harmonic_uses_its_own_gains(tmp_path):
    good = (UNITS * 0.16e-3).astype(complex)
    bad = good.copy()
    bad[0] *= 1.05
    write_gm(tmp_path, [good, bad, good])
    hr_bad3 = post.figures(tmp_path)[1]["hr3_db"]
    write_gm(tmp_path, [bad, good, good])
    hr_bad1 = post.figures(tmp_path)[1]["hr3_db"]
    assert hr_bad3 < 50 and hr_bad1 > 60  # 5% on node 0: 48.9 dB


def test_a_dead_stage_trips_the_guard_and_prints_hr3_of_0(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    for key, value in (("SIGNOFF_RES", "typ"), ("SIGNOFF_VDD", "1.2"), ("SIGNOFF_TEMP", "27")):
        monkeypatch.setenv(key, value)
    gm = UNITS * 0.16e-3 * np.exp(1j * 0.15)     # 26.2 mS in all: a live stage
    write_gm(tmp_path, [gm, gm * 0.9, gm * 0.8])
    post.main()
    assert "hr3_db = 0\n" not in capsys.readouterr().out
    # the passive path alone: a fifteenth of the gm, 12:29 kept (the bias off), or the header's current gone
    for gain, itca in ((1 / 15, 1.46), (1.0, 0.0003)):
        write_gm(tmp_path, [gm * gain, gm * gain * 0.9, gm * gain * 0.8], itca_ma=itca)
        assert post.figures(tmp_path)[1]["hr3_db"] > 60
        post.main()
        text = capsys.readouterr().out
        assert "guard tripped" in text and "hr3_db = 0\n" in text


def test_missing_or_garbled_input_fails(tmp_path):
    with pytest.raises(OSError):
        post.figures(tmp_path)[1]
    gm = UNITS * 0.16e-3
    write_gm(tmp_path, [gm, gm])  # a tone missing
    with pytest.raises(ValueError):
        post.figures(tmp_path)[1]
    write_gm(tmp_path, [gm, gm, gm], freqs=(403.5e6, 1000e6, 2009.5e6))
    with pytest.raises(ValueError, match="frequency"):
        post.figures(tmp_path)[1]
    (tmp_path / "gm.txt").write_text("4.035e8 nan\n")
    with pytest.raises(ValueError):
        post.figures(tmp_path)[1]


def test_merge_compare_both_orders():
    g = np.ones((2, 8), dtype=complex) * 3e-3
    c = UNITS * 12e-15
    g2 = g.copy()
    g2[1, 5] *= 1.001
    c2 = c.copy()
    c2[2] += 0.3e-15
    assert merge.compare((g, c), (g2, c2)) == pytest.approx((0.1, 0.3), rel=1e-6)
    assert merge.compare((g2, c2), (g, c))[1] == pytest.approx(0.3, rel=1e-6)
    assert merge.compare((g, c), (g, c)) == (0.0, 0.0)
