"""The switch on-conductance record (benches/switch_on.sp): known rows, and garbled ones that must fail."""

import pytest

from meas import switch_on


def write(tmp_path, text):
    path = tmp_path / "sw.txt"
    path.write_text(text)
    return path


def test_reads_both_gates(tmp_path):
    offsets, g29, g12 = switch_on.read(write(tmp_path, "-0.05 4.5e-3 1.8e-3\n0 4.76e-3 1.9e-3\n"))
    assert list(offsets) == [-0.05, 0.0]
    assert list(g29) == [4.5e-3, 4.76e-3] and list(g12) == [1.8e-3, 1.9e-3]


@pytest.mark.parametrize("text", [
    "0 4.76e-3 1.9e-3\n-0.05 4.5e-3 1.8e-3\n",      # rows out of order
    "-0.05 4.76e-3 1.9e-3\n0 4.5e-3 1.8e-3\n",      # conductance falling as the gate rises
    "-0.05 4.5e-3 -1.8e-3\n0 4.76e-3 1.9e-3\n",     # a negative conductance
    "0 4.76e-3 1.9e-3\n",                           # one row
    "-0.05 4.5e-3\n0 4.76e-3\n",                    # a column missing
    "-0.05 nan 1.8e-3\n0 4.76e-3 1.9e-3\n",         # not finite
])
def test_garbled_records_fail(tmp_path, text):
    with pytest.raises(ValueError):
        switch_on.read(write(tmp_path, text))


def test_missing_record_fails(tmp_path):
    with pytest.raises(OSError):
        switch_on.read(tmp_path / "none.txt")
