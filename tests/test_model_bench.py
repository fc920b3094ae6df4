"""The model bench (benches/model.py) and the tca bench's model figures (benches/tca_post.py) on run folders with
known answers (synthetic files in tmp_path)."""

import math

import numpy as np
import pytest

from meas import guards
from model import gain, hrm
from tests.bench_module import load

model = load("model")
tca_post = load("tca_post")
T_LO = model.T_LO
W = np.array(hrm.WEIGHTS, dtype=float)


def write(path, t, *columns, names):
    np.savetxt(path, np.column_stack([t, *columns]), header="time " + " ".join(names), comments="", fmt="%.9e")


def row(path, freq, values):
    (path).write_text(" ".join(f"{x:.12e}" for x in [freq] + [p for v in values for p in (v.real, v.imag)]) + "\n")


def lo_waves(t, rise, fall):
    waves = []
    for r, f in zip(rise, fall):   # 20 ps linear edges through 0.8 V at r and f
        u = (t - r + T_LO / 2) % T_LO - T_LO / 2
        width = (f - r) % T_LO
        waves.append(1.2 * np.clip(np.minimum(u / 20e-12, (width - u) / 20e-12) + 2 / 3, 0, 1))
    return waves


LEVEL = guards.mixer_level()   # the tone's differential amplitude at the source, the mixer bench's


def tran_folder(folder, g, tail=0.0, amp=None, if3=0.0):
    """A single-tone run: pins carry the tone (amp per pin, half the bench's level by default) with LO kick-back at
    fLO and the IF carried back up to fLO - IF; the I output the 4 MHz tone at g times the differential pin tone,
    its 12 MHz product at if3 of it, plus an optional start-up tail (tail at t = 0, in units of the bench's level)."""
    amp = LEVEL / 2 if amp is None else amp
    t = np.arange(0, model.TSTOP + 1e-9, 2e-12)
    tone = amp * np.cos(2 * np.pi * model.F_RF * t + 0.4)
    kick = 0.3 * amp * np.cos(2 * np.pi * model.F_LO * t) + 0.1 * amp * np.cos(2 * np.pi * (model.F_LO - 4e6) * t)
    write(folder / "tran_pins.txt", t, tone + kick, -tone + kick, names=["v(rfp)", "v(rfn)"])
    out = (g * 2 * amp * (np.cos(2 * np.pi * 4e6 * t - 1.0) + if3 * np.cos(2 * np.pi * 12e6 * t + 0.7))
           + tail * LEVEL * np.exp(-t / 17e-9))
    q = g * 2 * amp * np.sin(2 * np.pi * 4e6 * t - 1.0)
    write(folder / "tran_outs.txt", t, 0.57 + out / 2, 0.57 - out / 2, 0.57 + q / 2, 0.57 - q / 2,
          names=["v(ip)", "v(in)", "v(qp)", "v(qn)"])
    rise, fall = hrm.ideal_edges(T_LO, overlap=16e-12)
    write(folder / "tran_los.txt", t, *lo_waves(t, rise + 0.3e-12, fall + 0.3e-12),
          names=[f"v(xdut.lo{k})" for k in range(8)])
    (folder / "guard_op.txt").write_text("iq_op_ma = 2.6\n")


@pytest.mark.parametrize("g", [13.0, 6.5])
def test_transistor_gain_known_answer(tmp_path, g):
    tran_folder(tmp_path, g, if3=10 ** (-90 / 20))   # the tone's own 12 MHz product at -90 dBc, not fitted
    found, checks = model.tran_gain(tmp_path)
    assert all(ok for _, _, ok in checks)
    assert found == pytest.approx(20 * math.log10(g), abs=0.01)


def test_the_guard_limit_follows_the_tone_level(tmp_path):
    assert guards.tone_settle_limit(4e-3) == pytest.approx(20e-6)
    assert guards.tone_settle_limit(1e-3) == pytest.approx(5e-6)
    assert guards.tone_settle_limit() == pytest.approx(20e-6 * LEVEL / 4e-3)
    for bad in (0, -1e-3, float("nan")):
        with pytest.raises(ValueError):
            guards.tone_settle_limit(bad)
    deck = tmp_path / "mixer.sp"
    deck.write_text("* two levels\n.param arf = 1m\n.param arf = 4m\n")
    with pytest.raises(ValueError):
        guards.mixer_level(deck)
    deck.write_text("* one\n.param arf = 2.5m  $ comment\n")
    assert guards.mixer_level(deck) == pytest.approx(2.5e-3)


def test_an_unsettled_output_trips_the_guard(tmp_path):
    # a tail of 50 levels exp(-t / 17 ns): 0.25 levels at the window's start (90 ns)
    tran_folder(tmp_path, 13.0, tail=50.0)
    _, checks = model.tran_gain(tmp_path)
    assert not dict((n, ok) for n, _, ok in checks)["drift0_uv"]


def test_a_tail_that_passes_the_guard_moves_the_gain_little(tmp_path):
    # on a 100 ns window the fit of DC and 4 MHz takes up part of a slow tail, so the guard sees a part of it: 2 levels
    # exp(-t / 17 ns), 0.01 of the level at the window's start, reads 0.7 of the limit; the gain it leaves is 0.004 dB,
    # and a tail 1.5 times larger trips the guard
    tran_folder(tmp_path, 13.0, tail=2.0)
    found, checks = model.tran_gain(tmp_path)
    assert dict((n, ok) for n, _, ok in checks)["drift0_uv"]
    assert abs(found - 20 * math.log10(13.0)) < 0.01
    tran_folder(tmp_path, 13.0, tail=3.0)
    assert not dict((n, ok) for n, _, ok in model.tran_gain(tmp_path)[1])["drift0_uv"]


def test_missing_or_garbled_transient_fails(tmp_path):
    tran_folder(tmp_path, 13.0)
    (tmp_path / "tran_outs.txt").unlink()
    with pytest.raises(OSError):
        model.tran_gain(tmp_path)
    tran_folder(tmp_path, 13.0)
    (tmp_path / "tran_pins.txt").write_text("time v(rfp) v(rfn)\n0 1\n")
    with pytest.raises(ValueError):
        model.tran_gain(tmp_path)


def test_pole_of_a_single_pole_sweep():
    f = np.logspace(5, 8, 61)
    h = 5100 / (1 + 1j * f / 31e6)
    assert model.pole_hz(f, h) == pytest.approx(31e6, rel=0.005)
    with pytest.raises(ValueError):
        model.pole_hz(f[:20], h[:20])   # never 3 dB down


def blocks_folder(folder, y_scale=1.0, r_l=5000.0, h=0.95):
    """Block-run files with a known model gain: g_t in 12:29 at 0.21 mS a unit, Y_t = j w 13 fF a unit (y_scale
    times), R_on 500 ohm (12 units) and 207 ohm (29 units), Z_b 40 ohm capacitive, H = h from 0.1 to 100 MHz with
    a pole at 35 MHz above 4 MHz."""
    w_rf = 2 * np.pi * model.F_RF
    g_t = W * 0.21e-3 * np.exp(0.2j)
    y_t = 1j * w_rf * 13e-15 * W * y_scale
    r_on = np.where(W == 12, 500.0, 500.0 * 12 / 29)
    z_b = np.full(8, -40j)
    g_b = gain.share(y_t, r_on, z_b) * g_t
    (folder / "op.txt").write_text(f"0.27 {r_l}\n")
    row(folder / "gt.txt", model.F_RF, g_t)
    row(folder / "gmb.txt", model.F_RF, g_b)
    row(folder / "zb.txt", model.F_RF, z_b)
    row(folder / "yt.txt", model.F_RF, y_t)
    # benches/switch_on.sp's record: the gate at vdd - 50 mV, then at vdd (the row the model takes: R_on = 1 / g)
    (folder / "sw.txt").write_text(f"-0.05 {0.9 * 29 / 12 / 500.0} {0.9 / 500.0}\n0 {29 / 12 / 500.0} {1 / 500.0}\n")
    pole = lambda f: r_l * h * (1 + 1j * 4e6 / 35e6) / (1 + 1j * f / 35e6)   # |H(4 MHz)| = h
    row(folder / "zt4.txt", model.F_IF, [pole(model.F_IF)])
    f = np.logspace(5, 8, 61)
    np.savetxt(folder / "ztf.txt", np.column_stack([f, pole(f).real, pole(f).imag]))
    rise, fall = hrm.ideal_edges(T_LO, overlap=16e-12)
    t = np.arange(0, 9.21e-9, 1e-12)
    u = lo_waves(t, rise + 5.3e-9 + 0.3e-12, fall + 5.3e-9 + 0.3e-12)
    write(folder / "los.txt", t, *u, names=[f"v(lo{k})" for k in range(8)])
    share = gain.share(y_t, r_on, z_b)
    return gain.conversion_gain_db(share * g_t, rise, fall, T_LO, r_l, h)


def test_block_figures_known_answer(tmp_path):
    expected = blocks_folder(tmp_path)
    fig, rows = model.block_figures(tmp_path)
    # by hand: 0.0932 x G_tot (34.4 mS) x share x R_L x |H|; the share 1 / |1 + Y_t (R_on + Z_b)| is 0.966 on the
    # 12-unit nodes (Y_t R_on = 0.198j, Y_t Z_b = 0.016) and 0.946 on the 29-unit ones (Y_t Z_b = 0.038): ~0.95
    assert 20 * math.log10(0.0932 * 164 * 0.21e-3 * 0.95 * 5000 * 0.95) == pytest.approx(expected, abs=0.05)
    assert fig["model_gain_db"] == pytest.approx(expected, abs=0.005)
    assert fig["model_share_err_pct"] == pytest.approx(0, abs=1e-6)
    assert fig["sch_rl_ohm"] == 5000.0 and fig["sch_h4"] == pytest.approx(0.95, rel=1e-6)
    assert fig["sch_ron12_ohm"] == 500.0 and fig["sch_ron29_ohm"] == pytest.approx(500 * 12 / 29)
    assert fig["sch_pole_mhz"] == pytest.approx(35.0, rel=0.01)
    assert fig["sch_overlap_ps"] == pytest.approx(16, abs=1.5)
    # twice the node admittance takes gain off, twice R_L adds 6.02 dB
    assert model.block_figures(tmp_path)[0]["model_gain_db"] == fig["model_gain_db"]
    assert blocks_folder(tmp_path, y_scale=2.0) < expected
    assert blocks_folder(tmp_path, r_l=10000.0) == pytest.approx(expected + 6.02, abs=0.01)
    # the gain over IF: the 4 MHz row equals the model's gain, 35 MHz sits 3 dB under the low end
    f = np.array([r[0] for r in rows])
    g = np.array([r[1] for r in rows])
    assert np.interp(4e6, f, g) == pytest.approx(expected, abs=0.01)
    assert g[0] - np.interp(35e6, f, g) == pytest.approx(3.0, abs=0.05)


def test_gain_if_file_header_and_columns(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    model.write_gain_if(tmp_path, [(1e5, 22.5), (4e6, 22.4)])
    lines = (tmp_path / "gain_if.txt").read_text().splitlines()
    assert lines[0].startswith("# if_hz gain_db (model: ")
    assert np.loadtxt(tmp_path / "gain_if.txt").shape == (2, 2)


@pytest.mark.parametrize("name,text", [
    ("sw.txt", "0 4.8e-3\n"),              # one switch and one gate missing
    ("op.txt", "0.27 nan\n"),              # R_L not a number
    ("gt.txt", "4.035e8 1 2 3\n"),         # nodes missing
    ("zt4.txt", "4.035e8 5000 0\n"),       # written at the RF, not at 4 MHz
])
def test_missing_or_garbled_block_files_fail(tmp_path, name, text):
    blocks_folder(tmp_path)
    (tmp_path / name).write_text(text)
    with pytest.raises(ValueError):
        model.block_figures(tmp_path)


def test_missing_block_file_fails(tmp_path):
    blocks_folder(tmp_path)
    (tmp_path / "yt.txt").unlink()
    with pytest.raises(OSError):
        model.block_figures(tmp_path)


def gm_files(folder, gms, itca_ma=1.46):
    for h, f in hrm.TONES.items():
        row(folder / f"gm{h}.txt", f, gms[h])
    (folder / "tca_op.txt").write_text(f"itca_op_ma = {itca_ma}\n")


def test_tca_model_hr_of_ideal_weights(tmp_path):
    g = W.astype(complex) * 0.2e-3 * np.exp(0.19j)
    gm_files(tmp_path, {1: g, 3: g * np.exp(-0.5j), 5: g * 0.7})
    fig = tca_post.figures(tmp_path)[1]
    assert fig["model_hr3_db"] == pytest.approx(70.8, abs=0.05)
    # the 5th harmonic's tone sees 0.7 of the wanted tone's gm: 3.1 dB more rejection
    assert fig["model_hr5_db"] == pytest.approx(75.2 - 20 * math.log10(0.7), abs=0.05)


@pytest.mark.parametrize("harmonic", [3, 5])
def test_tca_model_hr_takes_each_harmonics_own_gm(tmp_path, harmonic):
    # the 12-unit nodes 1 % high at one harmonic's tone only: that harmonic alone falls (HR3 ~52 dB, HR5 ~56 dB)
    g = W.astype(complex) * 0.2e-3
    off = np.where(W == 12, W * 1.01, W).astype(complex) * 0.2e-3
    gms = {1: g, 3: g, 5: g}
    gms[harmonic] = off
    gm_files(tmp_path, gms)
    fig = tca_post.figures(tmp_path)[1]
    other = 5 if harmonic == 3 else 3
    assert fig[f"model_hr{harmonic}_db"] < 57 and fig[f"model_hr{other}_db"] > 70


def test_tca_model_hr_fails_on_a_missing_or_garbled_file(tmp_path):
    g = W.astype(complex) * 0.2e-3
    gm_files(tmp_path, {1: g, 3: g, 5: g})
    (tmp_path / "gm3.txt").unlink()
    with pytest.raises(ValueError):
        tca_post.figures(tmp_path)
    gm_files(tmp_path, {1: g, 3: g, 5: g})
    row(tmp_path / "gm5.txt", 1206.5e6, g)   # written at the wrong tone
    with pytest.raises(ValueError):
        tca_post.figures(tmp_path)


def test_tca_model_hr_behind_the_transconductors_guard(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    for key, value in (("SIGNOFF_RES", "typ"), ("SIGNOFF_VDD", "1.2"), ("SIGNOFF_TEMP", "27")):
        monkeypatch.setenv(key, value)
    g = W.astype(complex) * 0.17e-3 * np.exp(0.19j)    # 27.9 mS in all at 1.46 mA: a live stage
    gm_files(tmp_path, {1: g, 3: g * np.exp(-0.5j), 5: g * 0.7})
    assert all(ok for _, _, ok in tca_post.figures(tmp_path)[0])
    tca_post.main()
    assert "model_hr3_db = 70.78" in capsys.readouterr().out
    for gain, itca in ((1 / 15, 1.46), (1.0, 0.0003)):   # the passive path alone, or no header current
        gm_files(tmp_path, {1: g * gain, 3: g * gain * np.exp(-0.5j), 5: g * gain * 0.7}, itca_ma=itca)
        tca_post.main()
        text = capsys.readouterr().out
        assert "guard tripped" in text and "model_hr3_db = 0\n" in text and "model_hr5_db = 0\n" in text
