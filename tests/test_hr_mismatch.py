"""The hr_mismatch bench's combination (benches/hr_mismatch.py): each harmonic through the model with the node gm
at its own tone (review finding B8), the buffer each node feeds in LO phase 0, the I/Q errors, the transconductors'
guard, and its run files."""

import cmath
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from meas import guards
from model import hrm
from tests.bench_module import load
from tests.project_copy import copy_project

ROOT = Path(__file__).resolve().parents[1]
hr_mismatch = load("hr_mismatch")

T_LO = hr_mismatch.T_LO
W = np.array(hrm.WEIGHTS, dtype=float)


def twelve_high(error):
    """Node gm (relative, as measured: same sign on all eight) with the 12-unit nodes high by error."""
    return np.where(W == 12, W * (1 + error), W).astype(complex)


def test_each_harmonic_takes_its_own_gm():
    # the failing case of B8: 1% ratio error at 403.5 MHz and 3% at 1206.5 MHz reads 41.7 dB with each tone's
    # own gm; with the 403.5 MHz gm for both it would print 51.9 dB
    rise, fall = hrm.ideal_edges(T_LO)
    gms = {1: twelve_high(0.01), 3: twelve_high(0.03), 5: twelve_high(0.01)}
    assert hrm.hr_own_tones(gms, rise, fall, T_LO, 3) == pytest.approx(41.69, abs=0.05)
    same = {1: twelve_high(0.01), 3: twelve_high(0.01), 5: twelve_high(0.01)}
    assert hrm.hr_own_tones(same, rise, fall, T_LO, 3) == pytest.approx(51.87, abs=0.05)
    # and the harmonic's own gm, not the wanted tone's, sets the rejection: swapped, the answer moves
    swapped = {1: twelve_high(0.03), 3: twelve_high(0.01), 5: twelve_high(0.01)}
    assert hrm.hr_own_tones(swapped, rise, fall, T_LO, 3) > 50


def test_each_node_is_read_at_the_buffer_it_feeds_in_phase_0():
    # from the switch core's own netlist: S(i, j) with its gate on lo0 joins t_i to b_j
    feeds = {}
    for line in (ROOT / "netlist" / "swcore.spice").read_text().splitlines():
        words = line.split()
        if words and words[0].upper().startswith("XMS") and words[2] == "lo0":
            feeds[int(words[1][1:])] = int(words[3][1:])
    assert sorted(feeds) == list(range(8))
    assert hr_mismatch.PHASE0_BUFFER == tuple(feeds[i] for i in range(8))
    for h in hrm.TONES:
        deck = (ROOT / hr_mismatch.GM_DECK).read_text()
        line = re.search(rf"(?m)^wrdata gm{h}\.txt (.*)$", deck)[1]
        columns = re.findall(r"real\(-i\(vs(\d)\)/v\((rf[pn])\)\)", line)
        assert columns == [(str(feeds[i]), "rfp" if i < 4 else "rfn") for i in range(8)]
    # the sense sources are the only path from the switch core into each buffer
    fixture = (ROOT / "benches" / "rfcore.inc").read_text()
    for j in range(8):
        assert f"Vs{j} bs{j} b{j} 0\n" in fixture


def test_the_edge_run_covers_the_bench_s_cycle():
    assert f"tran 5p {hr_mismatch.TSTOP * 1e9:.4g}n 0 5p" in (ROOT / hr_mismatch.EDGE_DECK).read_text()
    assert hr_mismatch.TSTOP > hr_mismatch.SETTLE + 2 * T_LO


# a live stage for the transconductors' guard: the hand current at typical and gm (relative) scaled to its hand sum
ITCA = guards.hand_itca("typ", 1.2)
GTOT = guards.hand_gtot(ITCA, 27)


def write_run(folder, gms, rise, fall, z_i=5.0e3 * cmath.exp(-0.1j), z_q=5.0e3 * cmath.exp(-0.1j), itca=ITCA,
              scale=None):
    """A run folder: node gm (relative, scaled so that their sum at 403.5 MHz is the hand value), the TCA's current,
    the pairs' transimpedance and the LO waves with the given edges."""
    scale = GTOT / np.sum(np.abs(gms[1])) if scale is None else scale
    for h, gm in gms.items():
        row = [hrm.TONES[h]] + [x for g in np.asarray(gm) * scale for x in (g.real, g.imag)]
        (folder / f"gm{h}.txt").write_text(" ".join(f"{x:.12e}" for x in row) + "\n")
    (folder / "tca_op.txt").write_text(f"itca_op_ma = {itca * 1e3:.9g}\n")
    for name, z in (("zti.txt", z_i), ("ztq.txt", z_q)):
        (folder / name).write_text(f"4e6 {z.real:.12e} {z.imag:.12e}\n")
    t = np.arange(0, hr_mismatch.TSTOP, 1e-12)
    waves = []
    for r, f in zip(rise, fall):   # 20 ps linear edges through 0.8 V at r and f: exact under interpolation
        u = (t - r + T_LO / 2) % T_LO - T_LO / 2
        width = (f - r) % T_LO
        waves.append(1.2 * np.clip(np.minimum(u / 20e-12, (width - u) / 20e-12) + 2 / 3, 0, 1))
    head = "time " + " ".join(f"v(lo{k})" for k in range(8))
    np.savetxt(folder / "los.txt", np.column_stack([t, *waves]), header=head, comments="", fmt="%.6e")


def found(folder):
    """The figures of the run folder, after the guard: a tripped guard puts the failing values in."""
    checks, values = hr_mismatch.figures(folder)
    if not all(ok for _, _, ok in checks):
        values = values | {name: value for name, value in hr_mismatch.FAILING.items()}
    return values


def test_run_folder_known_answer(tmp_path):
    rise, fall = hrm.ideal_edges(T_LO, overlap=16e-12)
    rise, fall = rise + 0.3e-12, fall + 0.3e-12   # off the 1 ps grid
    write_run(tmp_path, {1: twelve_high(0.01), 3: twelve_high(0.03), 5: twelve_high(0.01)}, rise, fall)
    fig = found(tmp_path)
    assert fig["hr3_db"] == pytest.approx(41.69, abs=0.1)
    assert fig["gm_ratio_err_pct"] == pytest.approx(100 * (1 - 1 / 1.01), rel=1e-3)
    assert fig["gm_ratio_err3_pct"] == pytest.approx(100 * (1 - 1 / 1.03), rel=1e-3)
    assert fig["overlap_mean_ps"] == pytest.approx(16, abs=1.5)
    assert fig["edge_spacing_err_ps"] < 1.5
    # equal pairs and symmetric edges: I and Q in quadrature, equal
    assert fig["iq_phase_err_deg"] < 1e-3 and fig["iq_gain_err_db"] < 1e-4 and fig["irr_db"] > 90


@pytest.mark.parametrize("node", [1, 6])
def test_ratio_error_is_the_worst_pair_in_either_place(tmp_path, node):
    rise, fall = hrm.ideal_edges(T_LO, overlap=16e-12)
    gm = W.astype(complex)
    gm[node] *= 1.02      # one 29-unit node 2% high, the others exact
    write_run(tmp_path, {1: gm, 3: W.astype(complex), 5: W.astype(complex)}, rise + 0.3e-12, fall + 0.3e-12)
    assert found(tmp_path)["gm_ratio_err_pct"] == pytest.approx(2.0, rel=1e-3)


def test_missing_or_garbled_run_files_fail(tmp_path):
    rise, fall = hrm.ideal_edges(T_LO, overlap=16e-12)
    gms = {1: W.astype(complex), 3: W.astype(complex), 5: W.astype(complex)}
    write_run(tmp_path, gms, rise + 0.3e-12, fall + 0.3e-12)
    for name in ("gm5.txt", "tca_op.txt", "ztq.txt", "los.txt"):
        (tmp_path / name).unlink()
        with pytest.raises((OSError, ValueError)):
            hr_mismatch.figures(tmp_path)
        write_run(tmp_path, gms, rise + 0.3e-12, fall + 0.3e-12)
    (tmp_path / "zti.txt").write_text("4.035e8 5000 0\n")                         # written at the RF, not at 4 MHz
    with pytest.raises(ValueError):
        hr_mismatch.figures(tmp_path)
    write_run(tmp_path, gms, rise + 0.3e-12, fall + 0.3e-12)
    (tmp_path / "tca_op.txt").write_text("iq_op_ma = 1.4\n")                       # another deck's current
    with pytest.raises(ValueError):
        hr_mismatch.figures(tmp_path)
    write_run(tmp_path, gms, rise + 0.3e-12, fall + 0.3e-12)
    text = (tmp_path / "gm3.txt").read_text().split()
    (tmp_path / "gm3.txt").write_text(" ".join(["403.5e6"] + text[1:]) + "\n")   # the wanted tone's file twice
    with pytest.raises(ValueError):
        hr_mismatch.figures(tmp_path)
    write_run(tmp_path, gms, rise + 0.3e-12, fall + 0.3e-12)
    (tmp_path / "gm1.txt").write_text(" ".join(text[:-2]) + "\n")                  # a node short
    with pytest.raises(ValueError):
        hr_mismatch.figures(tmp_path)


@pytest.mark.parametrize("sign", [1, -1])
def test_iq_errors_from_the_pairs_known_answers(tmp_path, sign):
    rise, fall = hrm.ideal_edges(T_LO, overlap=16e-12)
    gms = {h: W.astype(complex) for h in hrm.TONES}
    z = 5.0e3 * cmath.exp(-0.1j)
    # the Q pair's transimpedance 1 % larger or smaller: a pure gain error of 0.0864 dB, IRR 20 log10(2.01 / 0.01)
    write_run(tmp_path, gms, rise + 0.3e-12, fall + 0.3e-12, z_q=z * 1.01 ** sign)
    fig = found(tmp_path)
    assert fig["iq_gain_err_db"] == pytest.approx(0.0864, abs=1e-3)
    assert fig["iq_phase_err_deg"] < 1e-3
    assert fig["irr_db"] == pytest.approx(20 * math.log10(2.01 / 0.01), abs=0.05)   # 46.06 dB
    # its phase 0.5 deg either way: a pure phase error of 0.5 deg, IRR 20 log10(2 / 0.5 deg) = 47.2 dB
    write_run(tmp_path, gms, rise + 0.3e-12, fall + 0.3e-12, z_q=z * cmath.exp(sign * 1j * math.radians(0.5)))
    fig = found(tmp_path)
    assert fig["iq_phase_err_deg"] == pytest.approx(0.5, abs=2e-3)
    assert fig["iq_gain_err_db"] < 1e-3
    assert fig["irr_db"] == pytest.approx(47.2, abs=0.05)


@pytest.mark.parametrize("itca,scale", [(0.3e-6, None), (ITCA, 0.05)])
def test_a_dead_stage_prints_failing_figures(tmp_path, itca, scale):
    # the bias off (0.3 uA), or the units' gm a twentieth of its hand value with the current right
    rise, fall = hrm.ideal_edges(T_LO, overlap=16e-12)
    write_run(tmp_path, {h: W.astype(complex) for h in hrm.TONES}, rise + 0.3e-12, fall + 0.3e-12, itca=itca,
              scale=None if scale is None else scale * GTOT / 164)
    checks, values = hr_mismatch.figures(tmp_path)
    assert not all(ok for _, _, ok in checks)
    assert values["hr3_db"] > 60      # the ratio alone survives: only the guard tells
    fig = found(tmp_path)
    assert fig["hr3_db"] == 0 and fig["hr5_db"] == 0 and fig["iq_phase_err_deg"] == 180 and fig["irr_db"] == 0


def test_gm_deck_with_the_bias_off_prints_failing_figures(tmp_path):
    """The bench itself, in a copy, with its en source at 0 V (the bias off): the 12:29 passive path keeps the ratio,
    and the transconductors' guard must turn hr3_db, hr5_db and the I/Q figures into failing values."""
    assert shutil.which("signoff") and shutil.which("ngspice"), "signoff and ngspice are needed"
    copy = copy_project(tmp_path / "copy")
    fixture = (copy / "benches/rfcore.inc").read_text()
    assert "Ven en 0 {vdd}\n" in fixture
    (copy / "benches/rfcore.inc").write_text(fixture.replace("Ven en 0 {vdd}\n", "Ven en 0 0\n"))
    done = subprocess.run(["signoff", "sim", "signoff/lufhr8.toml", "hr_mismatch", "--corner", "tt", "--samples", "0"],
                          cwd=copy, capture_output=True, text=True, env=os.environ | {"HOME": str(tmp_path)})
    text = (done.stdout + done.stderr).replace(" ", "")
    assert "itca_over_hand=" in text, text[-2000:]
    for figure in ("hr3_db=0,", "hr5_db=0,", "iq_phase_err_deg=180,", "irr_db=0"):
        assert figure in text, text[-2000:]
