"""tools/merge_array.py on a hand-written two-node case (tests/cases/merge_array)."""

import re
import shutil
from pathlib import Path

import pytest

from tools import merge_array

CASE = Path(__file__).parent / "cases" / "merge_array"


def devices(text):
    out = {}
    for line in text.splitlines():
        if line.startswith("XM"):
            tokens = line.split()
            out[tokens[0]] = (tokens[1:6], dict(t.split("=") for t in tokens[6:]))
    return out


def test_known_answer():
    text, info = merge_array.merge(CASE / "schematic.spice", CASE / "extracted.spice")
    assert re.search(r"^\.subckt arr g0 g1 o0 o1 vt vss$", text, re.M)  # the schematic's port order
    devs = devices(text)
    assert list(devs) == ["XMN0", "XMP0", "XMN1", "XMP1"]
    nets, p = devs["XMN0"]
    assert nets == ["o0", "g0", "vss", "vss", "sg13_lv_nmos"]
    # one device per finger size: four 2 um fingers (node 0: 2 units of w = 4u ng = 2)
    assert (p["w"], p["l"], p["ng"], p["m"], p["pre_layout"]) == ("2u", "0.25u", "1", "4", "0")
    # each finger 0.38 um2 on o0 and 0.68 um2 on vss, whichever terminal Magic put them on
    assert float(p["ad"]) == pytest.approx(0.38e-12)
    assert float(p["as"]) == pytest.approx(0.68e-12)
    assert float(p["pd"]) == pytest.approx(2.38e-6)
    assert float(p["ps"]) == pytest.approx(4.68e-6)
    nets, p = devs["XMP1"]
    assert nets == ["o1", "g1", "vt", "vt", "sg13_lv_pmos"]
    assert (p["w"], p["m"]) == ("3u", "2")
    assert float(p["ad"]) == pytest.approx(0.57e-12)
    assert float(p["as"]) == pytest.approx(1.02e-12)
    assert info["dropped"] == 2 and info["fingers"] == 12
    assert info["caps"] == 4 and info["cap_total"] == pytest.approx(9.0e-15)
    caps = [line for line in text.splitlines() if line.startswith("C")]
    assert caps == ["Cw0 g0 g1 4.5e-15", "Cw1 o0 o1 2.5f", "Cw2 o0 vt 1.2e-15", "Cw3 g1 vss 0.8f"]


def test_cli_writes_file(tmp_path):
    out = tmp_path / "merged.spice"
    merge_array.main(["merge_array.py", str(CASE / "extracted.spice"), str(out), str(CASE / "schematic.spice")])
    assert "XMN1 o1 g1 vss vss sg13_lv_nmos" in out.read_text()


def garbled(tmp_path, old, new):
    bad = tmp_path / "extracted.spice"
    text = (CASE / "extracted.spice").read_text()
    assert old in text
    bad.write_text(text.replace(old, new, 1))
    return bad


def test_finger_on_wrong_gate_fails(tmp_path):
    bad = garbled(tmp_path, "X2 o0 g0 vss", "X2 o0 g1 vss")
    with pytest.raises(ValueError, match="matches 0 schematic devices"):
        merge_array.merge(CASE / "schematic.spice", bad)


def test_unequal_fingers_fail(tmp_path):
    bad = garbled(tmp_path, "X5 o0 g0 vt vt sg13_lv_pmos ad=0.57p pd=3.38u as=1.02p ps=6.68u w=3u",
                  "X5 o0 g0 vt vt sg13_lv_pmos ad=0.57p pd=3.38u as=1.02p ps=6.68u w=2u")
    with pytest.raises(ValueError, match="XMP0: extracted width"):
        merge_array.merge(CASE / "schematic.spice", bad)


def test_missing_finger_fails(tmp_path):
    bad = garbled(tmp_path, "X9 vss g1 o1 vss sg13_lv_nmos", "* X9 vss g1 o1 vss sg13_lv_nmos")
    with pytest.raises(ValueError, match="XMN1: extracted width"):
        merge_array.merge(CASE / "schematic.spice", bad)


def test_garbled_capacitor_fails(tmp_path):
    bad = garbled(tmp_path, "Cw1 o0 o1 2.5f", "Cw1 o0 o1 two")
    with pytest.raises(ValueError, match="not a number"):
        merge_array.merge(CASE / "schematic.spice", bad)


def test_truncated_file_fails(tmp_path):
    bad = garbled(tmp_path, ".ends arr", "")
    with pytest.raises(ValueError, match="no complete .subckt"):
        merge_array.merge(CASE / "schematic.spice", bad)


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        merge_array.merge(CASE / "schematic.spice", tmp_path / "none.spice")


def test_other_ports_fail(tmp_path):
    bad = garbled(tmp_path, ".subckt arr o0 o1 g0 g1 vss vt", ".subckt arr o0 o1 g0 g1 vss vdd")
    with pytest.raises(ValueError, match="does not match schematic"):
        merge_array.merge(CASE / "schematic.spice", bad)
