"""Time tally of a sign-off run, per configuration, bench and fault (README, 'Simulation cost').

Reads the run folders that `signoff run` left under build/signoff/ (or the folder given) and prints, for each
configuration, the minutes of each bench (the sum over its corners and samples of each run folder's span, from
its first file written to its last) and of each planted fault (its folder's span), with the checks' wall
seconds from report.json. Every simulation runs single-threaded (num_threads=1), so a run's span is its CPU
time where the machine had a free core for it, and more where it did not: the tally is an upper bound of the
CPU time, taken from file times, not from the kernel's accounting. The whole run's CPU time comes from
/usr/bin/time around it.
"""

import json
import sys
from pathlib import Path


def span(folder):
    """Seconds from the first file written under folder to the last."""
    times = [p.stat().st_mtime for p in folder.rglob("*") if p.is_file()]
    if not times:
        raise ValueError(f"{folder}: no files")
    return max(times) - min(times)


def tally(config_dir):
    """({bench: (runs, minutes)}, {fault: minutes}, {check: wall seconds}) of one configuration's run."""
    report = json.loads((config_dir / "report.json").read_text())
    checks = {name: item.get("seconds", 0.0) for name, item in report["checks"].items()}
    benches = {}
    spec = config_dir / "spec"
    for bench in sorted(p for p in spec.iterdir() if p.is_dir()) if spec.is_dir() else []:
        runs = [p for p in bench.iterdir() if p.is_dir()]
        benches[bench.name] = (len(runs), sum(span(run) for run in runs) / 60)
    faults = {}
    folder = config_dir / "faults"
    for fault in sorted(p for p in folder.iterdir() if p.is_dir()) if folder.is_dir() else []:
        faults[fault.name] = span(fault) / 60
    return benches, faults, checks


def main(argv):
    root = Path(argv[1] if len(argv) > 1 else "build/signoff")
    configs = sorted(p for p in root.iterdir() if (p / "report.json").is_file())
    if not configs:
        raise SystemExit(f"no report.json under {root}")
    total = 0.0
    for config in configs:
        benches, faults, checks = tally(config)
        print(f"## {config.name}")
        print("| bench or fault | runs | minutes (sum of run spans) |")
        print("|---|---|---|")
        for name, (runs, minutes) in benches.items():
            print(f"| {name} | {runs} | {minutes:.1f} |")
            total += minutes
        for name, minutes in faults.items():
            print(f"| fault {name} | 1 | {minutes:.1f} |")
            total += minutes
        print("checks, wall seconds: " + ", ".join(f"{k} {v:.0f}" for k, v in checks.items()))
        print()
    print(f"sum of run spans: {total:.1f} minutes")


if __name__ == "__main__":
    main(sys.argv)
