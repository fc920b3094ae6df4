"""The mixer and offset post scripts on run folders with known answers (synthetic files in tmp_path)."""

import math

import numpy as np
import pytest

from tests.bench_module import load

F_LO = 1.598e9 / 4
T_LO = 1 / F_LO


mixer_post = load("mixer_post")
offset_post = load("offset_post")


def lo_waves(t):
    waves = []
    for k in range(8):
        phase = (t / T_LO - k / 8) % 1.0
        waves.append(np.where((phase < 1 / 8 + 9e-12 / T_LO) | (phase > 1 - 9e-12 / T_LO), 1.2, 0.0))
    return waves


def write(path, t, *columns, header="time"):
    np.savetxt(path, np.column_stack([t, *columns]), header=header, comments="")


def mixer_folder(folder, g_i, g_q, g3, g5, h=(1.0, 1.1, 1.25), amp=4e-3):
    t = np.arange(0, mixer_post.STOP + 1e-9, 2e-12)
    pin = amp * (np.cos(2 * np.pi * 403.5e6 * t) + np.cos(2 * np.pi * 1206.5e6 * t + 0.7) + np.cos(2 * np.pi * 2009.5e6 * t - 1.1))
    write(folder / "pins.txt", t, pin / 2, -pin / 2)
    out_i = amp * (g_i * np.cos(2 * np.pi * 4e6 * t + 0.3) + g3 * np.cos(2 * np.pi * 8e6 * t) + g5 * np.cos(2 * np.pi * 12e6 * t))
    out_q = amp * g_q * np.sin(2 * np.pi * 4e6 * t + 0.3)   # Q lags I by 90 degrees
    write(folder / "outs.txt", t, 0.57 + out_i / 2, 0.57 - out_i / 2, 0.57 + out_q / 2, 0.57 - out_q / 2)
    write(folder / "los.txt", t, *lo_waves(t))
    write(folder / "supply.txt", t, np.full_like(t, 3.3e-3))
    write(folder / "hbuf.txt", np.array([4e6, 8e6, 12e6]), np.array(h), np.zeros(3), header="frequency")
    (folder / "guard_op.txt").write_text("iq_op_ma = 2.6\n")


def test_mixer_post_known_answer(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    mixer_folder(tmp_path, g_i=12.0, g_q=11.0, g3=12.0 / 200, g5=12.0 / 400)
    result, checks = mixer_post.figures(tmp_path)
    assert all(ok for _, _, ok in checks)
    assert result["gain_db"] == pytest.approx(20 * math.log10(12.0), abs=0.02)
    assert result["q_gain_db"] == pytest.approx(20 * math.log10(11.0), abs=0.02)
    # each rejection is referred to the buffers' response at its own IF: 200 x 1.1 and 400 x 1.25
    assert result["hr3_db"] == pytest.approx(20 * math.log10(200 * 1.1), abs=0.05)
    assert result["hr5_db"] == pytest.approx(20 * math.log10(400 * 1.25), abs=0.05)
    assert result["iq_phase_err_deg"] == pytest.approx(0, abs=0.05)
    assert result["power_mw"] == pytest.approx(3.96, rel=1e-3)


@pytest.mark.parametrize("g_i,g_q", [(12.0, 9.0), (9.0, 12.0)])
def test_mixer_post_takes_the_lesser_gain_in_both_orders(tmp_path, monkeypatch, g_i, g_q):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    mixer_folder(tmp_path, g_i=g_i, g_q=g_q, g3=0.05, g5=0.02)
    result, _ = mixer_post.figures(tmp_path)
    assert result["gain_min_db"] == pytest.approx(20 * math.log10(9.0), abs=0.02)


def test_mixer_post_refuses_a_missing_file(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    mixer_folder(tmp_path, g_i=12.0, g_q=12.0, g3=0.05, g5=0.02)
    (tmp_path / "hbuf.txt").unlink()
    with pytest.raises(OSError):
        mixer_post.figures(tmp_path)


def pair_waves(t, offsets_mv):
    return [(0.57 + np.full_like(t, mv / 2e3), 0.57 - np.full_like(t, mv / 2e3)) for mv in offsets_mv]


@pytest.mark.parametrize("values", [(3.0, -5.0, 1.0, 2.0), (2.0, 1.0, -5.0, 3.0)])
def test_offset_takes_the_largest_magnitude_in_both_orders(values):
    t = np.arange(0, 121e-9, 5e-12)
    found = offset_post.offsets(t, pair_waves(t, values), 60e-9, 60e-9 + 2 * T_LO)
    assert found["offset_mv"] == pytest.approx(5.0, rel=1e-6)
    assert [found[f"offset_{name}_mv"] for name in ("i", "45", "q", "135")] == pytest.approx(list(values), rel=1e-6)


def test_offset_refuses_a_record_that_ends_early():
    t = np.arange(0, 90e-9, 5e-12)
    with pytest.raises(ValueError):
        offset_post.offsets(t, pair_waves(t, (1, 1, 1, 1)), 88e-9, 88e-9 + 2 * T_LO)


def offset_folder(folder, offsets_mv, tail_mv=(0, 0, 0, 0), start=60e-9, tau=2e-9, vb_mv=(0.1, -0.2, 0.3, -0.4)):
    """An offset run: each pair's offset plus a decaying tail (tail_mv at start, time constant tau), LO running;
    each pair's b nodes differ by vb_mv with a 0.4 mV ripple at 2 fLO (which the 2-cycle mean removes)."""
    t = np.arange(0, start + 2 * T_LO + 0.2e-9, 2e-12)
    columns = []
    for mv, tail in zip(offsets_mv, tail_mv):
        diff = (mv + tail * np.exp(-(t - start) / tau)) / 1e3
        columns += [0.57 + diff / 2, 0.57 - diff / 2]
    write(folder / "outs.txt", t, *columns)
    write(folder / "bs.txt", t, *[mv / 1e3 + 0.4e-3 * np.sin(4 * math.pi * t / T_LO) for mv in vb_mv])
    write(folder / "los.txt", t, *lo_waves(t))
    (folder / "window.txt").write_text(f"{start:.6e} {start + 2 * T_LO + 0.1e-9:.6e}\n")
    (folder / "guard_op.txt").write_text("iq_op_ma = 2.1\n")


@pytest.mark.parametrize("values", [(3.0, -7.5, 1.0, 2.0), (2.0, 1.0, 3.0, -7.5)])
def test_offset_run_folder_known_answer(tmp_path, values):
    offset_folder(tmp_path, values)
    found, checks = offset_post.figures(tmp_path)
    assert all(ok for _, _, ok in checks), checks
    assert found["offset_mv"] == pytest.approx(7.5, rel=1e-6)
    assert [found[f"offset_{name}_mv"] for name in ("i", "45", "q", "135")] == pytest.approx(list(values), rel=1e-6)


@pytest.mark.parametrize("pair", [0, 3])
def test_offset_run_still_settling_prints_failing_figures(tmp_path, capsys, pair):
    # a 0.5 mV tail with tau 2 ns at the start of the 2-cycle window: 0.2 mV between the cycle means
    tails = [0, 0, 0, 0]
    tails[pair] = 0.5
    offset_folder(tmp_path, (1.0, 1.0, 1.0, 1.0), tails)
    found, checks = offset_post.figures(tmp_path)
    assert [name for name, _, ok in checks if not ok] == [f"drift{pair}_uv"]
    assert not offset_post.guards.report(checks, found, offset_post.FAILING)
    assert "offset_mv = 999" in capsys.readouterr().out


@pytest.mark.parametrize("vb", [(0.25, -0.1, 0.05, 0.3), (0.3, 0.05, -0.1, 0.25)])
def test_offset_run_input_dc_known_answer(tmp_path, vb):
    offset_folder(tmp_path, (1.0, 2.0, 3.0, 4.0), vb_mv=vb)
    found, _ = offset_post.figures(tmp_path)
    assert [found[f"vb_{name}_mv"] for name in ("i", "45", "q", "135")] == pytest.approx(list(vb), abs=1e-4)
    assert found["offset_mv"] == pytest.approx(4.0, rel=1e-6)


def test_offset_run_missing_or_garbled_fails(tmp_path):
    offset_folder(tmp_path, (1, 1, 1, 1))
    (tmp_path / "bs.txt").unlink()
    with pytest.raises(OSError):
        offset_post.figures(tmp_path)
    offset_folder(tmp_path, (1, 1, 1, 1))
    write(tmp_path / "bs.txt", np.arange(0, 120e-9, 1e-10), np.zeros(1200), np.zeros(1200))
    with pytest.raises(ValueError):
        offset_post.figures(tmp_path)
    offset_folder(tmp_path, (1, 1, 1, 1))
    (tmp_path / "los.txt").unlink()
    with pytest.raises(OSError):
        offset_post.figures(tmp_path)
    offset_folder(tmp_path, (1, 1, 1, 1))
    (tmp_path / "window.txt").write_text("60e-9\n")
    with pytest.raises(ValueError):
        offset_post.figures(tmp_path)
    offset_folder(tmp_path, (1, 1, 1, 1))
    (tmp_path / "window.txt").write_text("60e-9 61e-9\n")   # the deck stopped before two LO cycles
    with pytest.raises(ValueError):
        offset_post.figures(tmp_path)


def test_mixer_run_still_settling_trips_its_guard(tmp_path, monkeypatch):
    # B10's failing case on the I output: a 1 mV differential tail with tau 10 ns left at the window start
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    mixer_folder(tmp_path, g_i=12.0, g_q=11.0, g3=0.06, g5=0.03)
    data = np.loadtxt(tmp_path / "outs.txt", skiprows=1)
    tail = 1e-3 * np.exp(-(data[:, 0] - mixer_post.START) / 10e-9)
    data[:, 1] += tail / 2
    data[:, 2] -= tail / 2
    np.savetxt(tmp_path / "outs.txt", data, header="time", comments="")
    _, checks = mixer_post.figures(tmp_path)
    assert [name for name, _, ok in checks if not ok] == ["drift0_uv"]


def test_mixer_post_refuses_garbled_files(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    mixer_folder(tmp_path, g_i=12.0, g_q=12.0, g3=0.05, g5=0.02)
    write(tmp_path / "hbuf.txt", np.array([4e6, 8e6, 16e6]), np.ones(3), np.zeros(3), header="frequency")
    with pytest.raises(ValueError):
        mixer_post.figures(tmp_path)
    mixer_folder(tmp_path, g_i=12.0, g_q=12.0, g3=0.05, g5=0.02)
    data = np.loadtxt(tmp_path / "outs.txt", skiprows=1)
    np.savetxt(tmp_path / "outs.txt", data[:, :4], header="time", comments="")   # the Q pair's n side missing
    with pytest.raises(ValueError):
        mixer_post.figures(tmp_path)
