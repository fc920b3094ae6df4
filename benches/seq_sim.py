"""seq_sim bench (command, no corners): the sequencer's self-checking Icarus bench.

Compiles benches/seq_tb.sv with rtl/lufhr8_seq.sv (iverilog -g2012) in $SIGNOFF_DIR (or --out), runs it
with vvp, keeps the log (seq_tb.log) and prints the figures from the bench's last line
"SEQ_TB checks C failures F unknown U":
  failures          mismatches against the reference model, broken output rules and a short coverage
  unknown_outputs   output samples holding x or z once the first reset was applied (the reset test)
  checks            output samples compared
A failed compile, a run that stops early, a missing or garbled last line, or fewer than MIN_CHECKS samples
exit non-zero and print no figure.
"""

import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TB = ROOT / "benches" / "seq_tb.sv"
RTL = ROOT / "rtl" / "lufhr8_seq.sv"
MIN_CHECKS = 10_000   # the bench as written compares ~14,600 samples
LAST = re.compile(r"^SEQ_TB checks (\d+) failures (\d+) unknown (\d+)\s*$")


class SeqSimError(RuntimeError):
    """The bench did not run to its end."""


def parse(log):
    """(checks, failures, unknown) from the bench's log; raises SeqSimError without exactly one result line."""
    found = [LAST.match(line) for line in log.splitlines() if line.startswith("SEQ_TB")]
    if len(found) != 1 or found[0] is None:
        raise SeqSimError(f"expected one 'SEQ_TB checks C failures F unknown U' line, found {len(found)}"
                          + ("" if not found or found[0] else " (garbled)"))
    checks, failures, unknown = (int(g) for g in found[0].groups())
    if checks < MIN_CHECKS:
        raise SeqSimError(f"only {checks} samples compared (at least {MIN_CHECKS})")
    return checks, failures, unknown


def run(folder, rtl=RTL, tb=TB):
    """Compile and run the bench in folder; returns the log text."""
    folder = Path(folder)
    vvp = folder / "seq_tb.vvp"
    if vvp.exists():
        vvp.unlink()
    # the bench first: its `timescale then covers the RTL, which has no delays of its own
    comp = subprocess.run(["iverilog", "-g2012", "-o", str(vvp), "-s", "seq_tb", str(tb), str(rtl)],
                          capture_output=True, text=True)
    (folder / "seq_tb.compile.log").write_text(comp.stdout + comp.stderr)
    if comp.returncode != 0 or not vvp.is_file():
        raise SeqSimError(f"iverilog failed ({comp.returncode}): {(comp.stdout + comp.stderr).strip()[:400]}")
    sim = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, cwd=folder)
    log = sim.stdout + sim.stderr
    (folder / "seq_tb.log").write_text(log)
    if sim.returncode != 0:
        raise SeqSimError(f"vvp exited with {sim.returncode}")
    return log


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--rtl", default=str(RTL))
    ap.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"))
    args = ap.parse_args(argv)
    try:
        if args.out:
            Path(args.out).mkdir(parents=True, exist_ok=True)
            log = run(args.out, Path(args.rtl))
        else:
            with tempfile.TemporaryDirectory(prefix="seq_sim-") as tmp:
                log = run(tmp, Path(args.rtl))
        checks, failures, unknown = parse(log)
    except (SeqSimError, OSError) as exc:
        print(f"seq_sim: {exc}", file=sys.stderr)
        return 1
    for line in log.splitlines():
        if line.startswith(("FAIL", "UNKNOWN", "coverage")):
            print(f"# {line}")
    print(f"checks = {checks}")
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
