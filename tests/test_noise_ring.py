"""The noise bench's ring step: gains per volt of the differential step at pair 0's amplifier inputs, the share of
it that b0 - b4 follows, and the ring deck's wire loads against the netlists it rebuilds."""

import re
from pathlib import Path

import numpy as np
import pytest

from tests.bench_module import load

ROOT = Path(__file__).resolve().parents[1]
noise = load("noise")


def ring_file(tmp_path, outs, b_move, lo_freq=noise.guards.F_LO):
    """A ring.txt on a 5 ps grid to RING_STOP: the four outputs and b0 - b4 step by the given amounts at RING_STEP
    (a 1 ns exponential, settled long before the 'after' window), lo0 a square at fLO."""
    t = np.arange(0, noise.RING_STOP + 1e-12, 5e-12)
    rise = np.where(t > noise.RING_STEP, 1 - np.exp(-(t - noise.RING_STEP) / 1e-9), 0.0)
    cols = [a * rise for a in list(outs) + [b_move]]
    lo0 = 1.2 * (np.sin(2 * np.pi * lo_freq * t) > 0)
    path = tmp_path / "ring.txt"
    header = "time v1 v2 v3 v4 v5 v6"
    np.savetxt(path, np.column_stack([t] + cols + [lo0]), header=header, comments="")
    return path


def test_gains_per_volt_of_the_source_step(tmp_path):
    step = noise.STEP_V
    # b0 - b4 moves against the source by 0.95 of it; the outputs by 5, 2, 0.3, 0.25 times the source step
    path = ring_file(tmp_path, [5 * step, -2 * step, 0.3 * step, 0.25 * step], -0.95 * step)
    gains, follow, settled = noise.ring_gains(path)
    assert gains == pytest.approx([5, -2, 0.3, 0.25], rel=1e-6)
    assert follow == pytest.approx(0.95, rel=1e-6)
    assert all(ok for _, _, ok in settled)


def test_a_step_that_b0_b4_does_not_follow_reads_below_the_bar(tmp_path):
    # the step moved b0 - b4 by half of it, or the wrong way (a common-mode or mis-wired step): under FOLLOW_MIN
    for b_move in (-0.5 * noise.STEP_V, 0.95 * noise.STEP_V, 0.0):
        _, follow, _ = noise.ring_gains(ring_file(tmp_path, [0, 0, 0, 0], b_move))
        assert follow < noise.FOLLOW_MIN


def test_an_unsettled_step_trips_the_guard(tmp_path):
    path = ring_file(tmp_path, [5 * noise.STEP_V, 0, 0, 0], -0.95 * noise.STEP_V)
    data = np.loadtxt(path, skiprows=1)
    data[:, 1] += np.where(data[:, 0] > 50e-9, (data[:, 0] - 50e-9) * 1e5, 0)   # a 0.1 V/us ramp in the window
    np.savetxt(path, data, header="time v1 v2 v3 v4 v5 v6", comments="")
    _, _, settled = noise.ring_gains(path)
    assert not all(ok for _, _, ok in settled)


def test_missing_or_garbled_ring_file_fails(tmp_path):
    with pytest.raises(OSError):
        noise.ring_gains(tmp_path / "none.txt")
    bad = tmp_path / "ring.txt"
    bad.write_text("time a b\n0 1 2\n1e-9 1 2\n")
    with pytest.raises(ValueError):
        noise.ring_gains(bad)


def _caps(text):
    """{node: value} of the plain wire-load capacitors C... node vss|0 value of a netlist or deck."""
    found = {}
    for line in text.splitlines():
        tok = line.split()
        if len(tok) == 4 and re.match(r"^cw_", tok[0], re.I) and tok[2].lower() in ("0", "vss"):
            found[tok[1].lower()] = tok[3].lower()
    return found


def test_wire_loads_are_the_netlists():
    core = _caps((ROOT / "benches" / "core_wires.inc").read_text())
    assert core == _caps((ROOT / "netlist" / "hrmcore.spice").read_text()) and len(core) == 21
    ring = _caps((ROOT / "benches" / "noise" / "ring.sp").read_text())
    assert ring == _caps((ROOT / "netlist" / "lufhr8.spice").read_text()) and len(ring) == 8
    for deck in ("benches/rfcore.inc", "benches/noise/ring.sp"):
        assert not set(_caps((ROOT / deck).read_text())) & set(core), deck


def test_ring_deck_pair0_has_the_pairs_load():
    deck = (ROOT / "benches" / "noise" / "ring.sp").read_text().lower()
    pair = (ROOT / "netlist" / "cbpair.spice").read_text().lower()
    for part in ("xrlp", "xrln", "xclp", "xcln"):
        in_pair = re.search(rf"^{part}\s+\S+\s+\S+\s+\S+\s+(.*)$", pair, re.M).group(1).split()
        in_deck = re.search(rf"^x0{part[1:]}\s+\S+\s+\S+\s+\S+\s+(.*)$", deck, re.M).group(1).split()
        assert in_deck == in_pair, part
