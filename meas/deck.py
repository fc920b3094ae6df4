"""One ngspice run of a command bench: the deck is signoff's header (models, corner, seed), the cells'
netlist, the parent blocks that the bench names, and the bench's own body (run), or a plain deck of benches/ that
includes its own parents, after the .param lines the bench gives it (run_file)."""

import os
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FAILED = ("timestep too small", "aborted", "not available")


def run(folder, name, body, parents):
    """Write folder/name.sp, run ngspice there and keep its log; raise on any error line or exit code."""
    includes = "".join(f'.include "{ROOT / "netlist" / (parent + ".spice")}"\n' for parent in parents)
    deck = Path(folder) / f"{name}.sp"
    deck.write_text(f"* {name}\n.include \"{os.environ['SIGNOFF_HEADER']}\"\n"
                    f".include \"{os.environ['SIGNOFF_NETLIST']}\"\n{includes}{body}\n.end\n")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (Path(folder) / f"{name}.log").write_text(log)
    bad = [line for line in log.splitlines()
           if line.lower().startswith(("error", "fatal")) or any(word in line.lower() for word in FAILED)]
    if done.returncode != 0 or bad:
        raise RuntimeError(f"ngspice failed on {name}.sp: {bad[:2] or done.returncode}")


def run_file(folder, name, path, params=None):
    """Run the plain deck at path (relative to the project's root, e.g. benches/lo_edges.sp) as folder/name.sp,
    after a .param line for each item of params."""
    lines = "".join(f".param {key} = {value}\n" for key, value in (params or {}).items())
    run(folder, name, lines + (ROOT / path).read_text(), [])
