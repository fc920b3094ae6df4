"""The sequencer's bench runner (benches/seq_sim.py): its parsing of the bench's last line, a run on the RTL,
and runs that must fail (a broken compile, a planted mismatch, an RTL left unknown after reset)."""

import subprocess
import sys
from pathlib import Path

import pytest

from tests.bench_module import load

ROOT = Path(__file__).resolve().parents[1]
seq_sim = load("seq_sim")


def test_parse_known_answer():
    log = "coverage: ...\nSEQ_TB checks 14644 failures 3 unknown 2\n"
    assert seq_sim.parse(log) == (14644, 3, 2)


@pytest.mark.parametrize("log", [
    "",                                                       # no result line
    "SEQ_TB checks 14644 failures x unknown 0\n",             # garbled
    "SEQ_TB checks 14644 failures 0\n",                       # cut short
    "SEQ_TB checks 14644 failures 0 unknown 0\nSEQ_TB checks 14644 failures 0 unknown 0\n",   # twice
    "SEQ_TB checks 12 failures 0 unknown 0\n",                # too few samples compared
])
def test_parse_rejects_missing_or_garbled(log):
    with pytest.raises(seq_sim.SeqSimError):
        seq_sim.parse(log)


def run(rtl, tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "seq_sim.py"), "--rtl", str(rtl), "--out",
                           str(tmp_path)], capture_output=True, text=True, cwd=ROOT)
    figures = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line and line[0] != "#")
    return done.returncode, figures, done.stdout + done.stderr


def test_the_rtl_passes(tmp_path):
    rc, fig, text = run(ROOT / "rtl" / "lufhr8_seq.sv", tmp_path)
    assert rc == 0, text
    assert fig["failures"] == "0" and fig["unknown_outputs"] == "0"
    assert int(fig["checks"]) >= seq_sim.MIN_CHECKS


def mutate(tmp_path, old, new):
    text = (ROOT / "rtl" / "lufhr8_seq.sv").read_text()
    assert old in text
    path = tmp_path / "lufhr8_seq.sv"
    path.write_text(text.replace(old, new, 1))
    out = tmp_path / "run"
    out.mkdir()
    return path, out


def test_a_wait_one_cycle_short_is_caught(tmp_path):
    rtl, out = mutate(tmp_path, "count == CW'(WAIT_CYCLES - 1)", "count == CW'(WAIT_CYCLES - 2)")
    rc, fig, text = run(rtl, out)
    assert rc == 0, text
    assert int(fig["failures"]) > 0


def test_a_flop_without_reset_is_an_unknown_output(tmp_path):
    rtl, out = mutate(tmp_path, "            lo_rst <= 1'b1;\n            ready  <= 1'b0;\n        end else begin",
                      "            lo_rst <= 1'b1;\n        end else begin")
    rc, fig, text = run(rtl, out)
    assert rc == 0, text
    assert int(fig["unknown_outputs"]) > 0


def test_a_broken_compile_prints_no_figure(tmp_path):
    rtl, out = mutate(tmp_path, "endmodule", "endmodul")
    rc, fig, text = run(rtl, out)
    assert rc != 0
    assert "failures" not in fig and "unknown_outputs" not in fig
    assert "iverilog failed" in text


def test_a_missing_rtl_prints_no_figure(tmp_path):
    rc, fig, text = run(tmp_path / "no_such.sv", tmp_path)
    assert rc != 0 and "failures" not in fig
