"""Command bench "loops": phase margin and DC gain of every feedback loop of lufhr8.

For each loop deck benches/loops/NAME.sp it writes $SIGNOFF_DIR/NAME/run.sp = the contents of
$SIGNOFF_HEADER, the cells of $SIGNOFF_NETLIST, any broken copies the deck asks for, and the
deck's body (which carries its own .control ending in `wrdata loop.txt re(T) im(T)`); runs
`ngspice -b` there (one thread) and reads loop.txt with meas/loopgain.py.

A deck asks for a broken copy of a subcircuit with a line
    * loops-break SUBCKT INSTANCE PIN NEWNODE
which defines SUBCKT_brk: SUBCKT with pin PIN (1 = first node) of INSTANCE moved to NEWNODE and
two ports added at the end, the pin's former node and NEWNODE (the driver and the load side).
Several lines on one SUBCKT make one copy with every break in it, their port pairs added in the
lines' order (a differential loop broken on both lines of a pair). The subcircuit is looked up in
$SIGNOFF_NETLIST and in the files the deck .includes.

Prints pm_NAME_deg (the least margin over every unity crossing) and dcgain_NAME_db per loop and
pm_min_deg. A loop with DC gain below 20 dB, Re T <= 0 at its lowest frequency (positive feedback) or
no unity crossing prints pm_NAME_deg = 0 (and says why). Exits non-zero when a simulation
fails or its output is missing.
"""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from meas.loopgain import LoopDataError, loop_figures, read_wrdata, worst_pm  # noqa: E402

MIN_DCGAIN_DB = 20.0
# A 'singular matrix' warning on the first Newton attempt, followed by a completed gmin stepping, is ngspice's
# normal recovery; a stepping that fails ends in one of these.
NGSPICE_ERR = re.compile(r"^\s*(error|fatal)\b|no convergence|timestep too small|stepping failed",
                         re.I | re.M)


def fail(msg):
    print(f"loops: {msg}", file=sys.stderr)
    sys.exit(1)


def subckt_text(name, sources):
    pat = re.compile(rf"^\.subckt\s+{re.escape(name)}\s+(.*?)$(.*?)^\.ends\b[^\n]*$",
                     re.I | re.M | re.S)
    for src in sources:
        m = pat.search(src)
        if m:
            return m.group(1).split(), m.group(2)
    return None


def broken_copy(directives, sources):
    """SUBCKT_brk for the loops-break lines on one SUBCKT (each a list SUBCKT INSTANCE PIN NEWNODE)."""
    breaks = []
    for directive in directives:
        try:
            sub, inst, pin, newnode = directive
            breaks.append((inst, int(pin), newnode))
        except ValueError:
            fail(f"bad loops-break line: {' '.join(directive)}")
    sub = directives[0][0]
    if any(d[0] != sub for d in directives):
        fail("loops-break: one copy takes the lines of one subcircuit")
    found = subckt_text(sub, sources)
    if found is None:
        fail(f"loops-break: subcircuit {sub} not found")
    ports, body = found
    params = [p for p in ports if "=" in p]
    nodes = [p for p in ports if "=" not in p]
    lines = body.splitlines()
    added = []
    for inst, pin, newnode in breaks:
        hit = 0
        for k, line in enumerate(lines):
            tok = line.split()
            if tok and tok[0].lower() == inst.lower():
                if pin < 1 or pin >= len(tok):
                    fail(f"loops-break: {inst} has no pin {pin}")
                added += [tok[pin], newnode]
                tok[pin] = newnode
                lines[k] = " ".join(tok)
                hit += 1
        if hit != 1:
            fail(f"loops-break: instance {inst} found {hit} times in {sub}")
    head = f".subckt {sub}_brk {' '.join(nodes + added + params)}"
    return head + "\n" + "\n".join(lines).strip("\n") + f"\n.ends {sub}_brk\n"


def absolutise_includes(body):
    def fix(m):
        path = m.group(2).strip().strip('"')
        if not os.path.isabs(path):
            path = str(ROOT / path)
        return f"{m.group(1)}{path}"
    return re.sub(r"^(\.include\s+)(\S+)", fix, body, flags=re.I | re.M)


def included_texts(body):
    texts = []
    for m in re.finditer(r"^\.include\s+(\S+)", body, re.I | re.M):
        p = Path(m.group(1).strip('"'))
        p = p if p.is_absolute() else ROOT / p
        if not p.is_file():
            fail(f"included file missing: {p}")
        texts.append(p.read_text())
    return texts


def run_loop(deck, header, netlist_text, work):
    lines = deck.read_text().splitlines()
    body = "\n".join(lines[1:]) + "\n"  # drop the title line
    body = absolutise_includes(body)
    sources = [netlist_text] + included_texts(body)
    brk = {}
    for ln in lines:
        if ln.lower().startswith("* loops-break"):
            words = ln.split()[2:]
            brk.setdefault(words[0] if words else "", []).append(words)
    broken = "".join(broken_copy(d, sources) for d in brk.values())
    work.mkdir(parents=True, exist_ok=True)
    out = work / "loop.txt"
    if out.exists():
        out.unlink()
    text = (f"loop {deck.stem} (deck written by benches/loops.py from {deck.name})\n"
            f"{header}\n{netlist_text}\n{broken}{body}")
    (work / "run.sp").write_text(text)
    spiceinit = Path(os.environ.get("SIGNOFF_DIR", ".")) / ".spiceinit"
    if spiceinit.is_file() and spiceinit.resolve() != (work / ".spiceinit").resolve():
        (work / ".spiceinit").write_text(spiceinit.read_text())
    r = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, capture_output=True, text=True)
    log = r.stdout + r.stderr
    (work / "run.log").write_text(log)
    if r.returncode != 0 or NGSPICE_ERR.search(log):
        fail(f"ngspice failed on {deck.name} (see {work / 'run.log'})")
    try:
        f, t = read_wrdata(out)
        return loop_figures(f, t)
    except LoopDataError as exc:
        fail(f"{deck.name}: {exc}")


def main():
    for var in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        if not os.environ.get(var):
            fail(f"${var} is not set")
    header_path = Path(os.environ["SIGNOFF_HEADER"])
    netlist_path = Path(os.environ["SIGNOFF_NETLIST"])
    for p in (header_path, netlist_path):
        if not p.is_file():
            fail(f"missing {p}")
    header = header_path.read_text()
    netlist_text = netlist_path.read_text()
    workdir = Path(os.environ["SIGNOFF_DIR"])
    decks = sorted((ROOT / "benches" / "loops").glob("*.sp"))
    if not decks:
        fail("no loop decks in benches/loops")
    pms = {}
    for deck in decks:
        name = deck.stem
        r = run_loop(deck, header, netlist_text, workdir / name)
        print(f"dcgain_{name}_db = {r['dcgain_db']:.3f}")
        if r["why"] is not None:
            print(f"loop {name}: {r['why']}: phase margin printed as 0")
            pms[name] = 0.0
        elif r["dcgain_db"] < MIN_DCGAIN_DB:
            print(f"loop {name}: DC loop gain below 20 dB: phase margin printed as 0")
            pms[name] = 0.0
        else:
            pms[name] = r["pm_deg"]
            for fc, pm in r["crossings"]:
                print(f"loop {name}: unity crossing at {fc / 1e6:.4g} MHz, margin {pm:.3f} deg")
            print(f"loop {name}: least margin at {r['fc_hz'] / 1e6:.4g} MHz")
        print(f"pm_{name}_deg = {pms[name]:.3f}")
    worst, pm = worst_pm(pms)
    print(f"least margin: loop {worst}")
    print(f"pm_min_deg = {pm:.3f}")


if __name__ == "__main__":
    main()
