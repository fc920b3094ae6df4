"""The hr_mismatch bench's combination (benches/hr_mismatch.py): each harmonic through the model with the node gm
at its own tone (review finding B8), the buffer each node feeds in LO phase 0, and its run files."""

import re
from pathlib import Path

import numpy as np
import pytest

from model import hrm
from tests.bench_module import load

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
    assert hr_mismatch.hr_own_gains(gms, rise, fall, 3) == pytest.approx(41.69, abs=0.05)
    same = {1: twelve_high(0.01), 3: twelve_high(0.01), 5: twelve_high(0.01)}
    assert hr_mismatch.hr_own_gains(same, rise, fall, 3) == pytest.approx(51.87, abs=0.05)
    # and the harmonic's own gm, not the wanted tone's, sets the rejection: swapped, the answer moves
    swapped = {1: twelve_high(0.03), 3: twelve_high(0.01), 5: twelve_high(0.01)}
    assert hr_mismatch.hr_own_gains(swapped, rise, fall, 3) > 50


def test_each_node_is_read_at_the_buffer_it_feeds_in_phase_0():
    # from the switch core's own netlist: S(i, j) with its gate on lo0 joins t_i to b_j
    feeds = {}
    for line in (ROOT / "netlist" / "swcore.spice").read_text().splitlines():
        words = line.split()
        if words and words[0].upper().startswith("XMS") and words[2] == "lo0":
            feeds[int(words[1][1:])] = int(words[3][1:])
    assert sorted(feeds) == list(range(8))
    assert hr_mismatch.PHASE0_BUFFER == tuple(feeds[i] for i in range(8))
    columns = re.findall(r"real\(-i\(vs(\d)\)/v\((rf[pn])\)\)", hr_mismatch.gm_columns())
    assert columns == [(str(feeds[i]), "rfp" if i < 4 else "rfn") for i in range(8)]
    # the sense sources are the only path from the switch core into each buffer
    for j in range(8):
        assert f"Vs{j} bs{j} b{j} 0\n" in hr_mismatch.GM_DECK


def write_run(folder, gms, rise, fall):
    for h, gm in gms.items():
        row = [hr_mismatch.TONES[h]] + [x for g in gm for x in (g.real, g.imag)]
        (folder / f"gm{h}.txt").write_text(" ".join(f"{x:.12e}" for x in row) + "\n")
    t = np.arange(0, hr_mismatch.TSTOP, 1e-12)
    waves = []
    for r, f in zip(rise, fall):   # 20 ps linear edges through 0.8 V at r and f: exact under interpolation
        u = (t - r + T_LO / 2) % T_LO - T_LO / 2
        width = (f - r) % T_LO
        waves.append(1.2 * np.clip(np.minimum(u / 20e-12, (width - u) / 20e-12) + 2 / 3, 0, 1))
    head = "time " + " ".join(f"v(lo{k})" for k in range(8))
    np.savetxt(folder / "los.txt", np.column_stack([t, *waves]), header=head, comments="", fmt="%.6e")


def test_run_folder_known_answer(tmp_path):
    rise, fall = hrm.ideal_edges(T_LO, overlap=16e-12)
    rise, fall = rise + 0.3e-12, fall + 0.3e-12   # off the 1 ps grid
    write_run(tmp_path, {1: twelve_high(0.01), 3: twelve_high(0.03), 5: twelve_high(0.01)}, rise, fall)
    found = dict(hr_mismatch.figures(tmp_path))
    assert found["hr3_db"] == pytest.approx(41.69, abs=0.1)
    assert found["gm_ratio_err_pct"] == pytest.approx(100 * (1 - 1 / 1.01), rel=1e-3)
    assert found["gm_ratio_err3_pct"] == pytest.approx(100 * (1 - 1 / 1.03), rel=1e-3)
    assert found["overlap_mean_ps"] == pytest.approx(16, abs=1.5)
    assert found["edge_spacing_err_ps"] < 1.5


@pytest.mark.parametrize("node", [1, 6])
def test_ratio_error_is_the_worst_pair_in_either_place(tmp_path, node):
    rise, fall = hrm.ideal_edges(T_LO, overlap=16e-12)
    gm = W.astype(complex)
    gm[node] *= 1.02      # one 29-unit node 2% high, the others exact
    write_run(tmp_path, {1: gm, 3: W.astype(complex), 5: W.astype(complex)}, rise + 0.3e-12, fall + 0.3e-12)
    assert dict(hr_mismatch.figures(tmp_path))["gm_ratio_err_pct"] == pytest.approx(2.0, rel=1e-3)


def test_missing_or_garbled_run_files_fail(tmp_path):
    rise, fall = hrm.ideal_edges(T_LO, overlap=16e-12)
    gms = {1: W.astype(complex), 3: W.astype(complex), 5: W.astype(complex)}
    write_run(tmp_path, gms, rise + 0.3e-12, fall + 0.3e-12)
    (tmp_path / "gm5.txt").unlink()
    with pytest.raises(OSError):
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
