"""The phasegen post script (benches/phasegen_post.py) on synthetic run folders (tests/cases/phasegen_runs.py):
known answers, the worst over the releases in both orders, missing and garbled runs. The fifth run (the
sequencer's release) is written here beside the four of phasegen_runs.write_folder."""


import pytest

from tests.bench_module import load
from tests.cases import phasegen_runs as runs

post = load("phasegen_post")
SEQ_RELEASE = 2.9e-9   # the sequencer's release in the deck, about 2.9 ns


def write_folder(folder, kwargs):
    """Five runs: kwargs[0..3] for the set instants, kwargs[4] for the sequencer's release."""
    runs.write_folder(folder, kwargs[:4])
    runs.write_run(folder / "phasegen_rel4.dat", SEQ_RELEASE, **kwargs[4])


def test_clean_runs_known_answer(tmp_path):
    write_folder(tmp_path, [{}] * 5)
    found = post.figures(tmp_path, runs.VDD)
    assert found["order_errors"] == 0
    assert found["spacing_err_ps"] == pytest.approx(0, abs=0.01)
    assert found["overlap_min_ps"] == pytest.approx(16, abs=0.01)
    assert found["overlap_max_ps"] == pytest.approx(16, abs=0.01)
    assert found["edge_max_ps"] == pytest.approx(16, abs=1.5)   # 5 ps grid on the ramp corners
    assert found["p_lo_mw"] == pytest.approx(1.2, rel=1e-6)


@pytest.mark.parametrize("big,small", [(0, 3), (3, 0), (1, 2), (4, 0), (0, 4)])
def test_worst_spacing_and_overlap_in_either_run(tmp_path, big, small):
    # lo3 late by 5 ps in one run and by 2 ps in another: spacing error 5 ps, overlaps 11 and 21 ps
    kwargs = [{}] * 5
    kwargs[big] = {"shifts": {3: 5}}
    kwargs[small] = {"shifts": {3: 2}}
    write_folder(tmp_path, kwargs)
    found = post.figures(tmp_path, runs.VDD)
    assert found["spacing_err_ps"] == pytest.approx(5, abs=0.01)
    assert found["overlap_min_ps"] == pytest.approx(11, abs=0.01)
    assert found["overlap_max_ps"] == pytest.approx(21, abs=0.01)
    assert found["order_errors"] == 0


@pytest.mark.parametrize("bad", [0, 3, 4])
def test_swapped_phases_count_as_order_errors(tmp_path, bad):
    kwargs = [{}] * 5
    kwargs[bad] = {"order": [0, 1, 2, 4, 3, 5, 6, 7]}
    write_folder(tmp_path, kwargs)
    assert post.figures(tmp_path, runs.VDD)["order_errors"] > 0


def test_a_record_that_ends_before_the_ninth_rise_counts_errors(tmp_path):
    # the sequencer's release 6 ns late: its first lo0 at 10.4 ns, only four rises before 11.5 ns
    write_folder(tmp_path, [{}] * 5)
    runs.write_run(tmp_path / "phasegen_rel4.dat", SEQ_RELEASE + 6e-9)
    assert post.figures(tmp_path, runs.VDD)["order_errors"] > 0


def test_missing_or_garbled_run_fails(tmp_path):
    write_folder(tmp_path, [{}] * 5)
    (tmp_path / "phasegen_rel2.dat").unlink()
    with pytest.raises(OSError):
        post.figures(tmp_path, runs.VDD)
    write_folder(tmp_path, [{}] * 5)
    (tmp_path / "phasegen_rel4.dat").unlink()        # the sequencer's run missing
    with pytest.raises(OSError):
        post.figures(tmp_path, runs.VDD)
    write_folder(tmp_path, [{}] * 5)
    lines = (tmp_path / "phasegen_rel1.dat").read_text().splitlines()
    (tmp_path / "phasegen_rel1.dat").write_text("\n".join(lines[:100] + [lines[100][:20]] + lines[101:]) + "\n")
    with pytest.raises(ValueError):
        post.figures(tmp_path, runs.VDD)
    write_folder(tmp_path, [{}] * 5)
    runs.write_run(tmp_path / "phasegen_rel4.dat", 20e-9)   # lo_rst never released within the record
    with pytest.raises(ValueError):
        post.figures(tmp_path, runs.VDD)
