#!/usr/bin/env python3
"""gm/ID tables of sg13_lv_nmos and sg13_lv_pmos (IHP SG13G2), made in ngspice.

Generator of build/tables/gmid_nmos.csv, build/tables/gmid_pmos.csv and doc/gmid.png
(`make tables`). doc/gmid.png is a generated file: this script writes it.

One device, W = 1 um, ng = 1, |VDS| = 0.5 V, bulk at source, |VGS| swept 0 to 1.2 V in 10 mV steps,
at L = 0.13, 0.25, 0.5 and 1 um; kit models mos_tt, 27 C. Columns per bias point:
  l_um, vgs_v (|VGS|), id_w_ua_um (ID/W), gm_id (1/V), gm_gds, ft_ghz = gm / (2 pi Cgg), cgg_w_ff_um.
The deck is written to build/tables/ and ngspice is run there; the script exits non-zero if ngspice
fails or any output is missing or empty.
"""
import math
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
OUT = ROOT / "build" / "tables"
LS_UM = [0.13, 0.25, 0.5, 1.0]
VDS = 0.5
W_UM = 1.0


def deck(kind):
    dev = "sg13_lv_nmos" if kind == "nmos" else "sg13_lv_pmos"
    sgn = 1 if kind == "nmos" else -1
    lines = [f"gm/ID table {dev}",
             f".lib {KIT}/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt",
             ".temp 27",
             f"vd d 0 {sgn * VDS}",
             "vg g 0 0"]
    # one device per L, all at the same bias
    for i, l in enumerate(LS_UM):
        lines.append(f"xm{i} d g 0 0 {dev} w={W_UM}u l={l}u ng=1")
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    allv = []
    for i, _ in enumerate(LS_UM):
        allv += [f"@n.xm{i}.n{dev}[{p}]" for p in ("ids", "gm", "gds", "cgg")]
    lines.append("save " + " ".join(allv))
    lines.append(f"dc vg 0 {sgn * 1.2} {sgn * 0.01}")
    for i, l in enumerate(LS_UM):
        lines.append(f"wrdata raw_{kind}_{l}.txt " + " ".join(allv[4 * i:4 * i + 4]))
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def run(kind):
    sp = OUT / f"gmid_{kind}.sp"
    sp.write_text(deck(kind))
    for l in LS_UM:
        f = OUT / f"raw_{kind}_{l}.txt"
        if f.exists():
            f.unlink()
    env = dict(os.environ, PDK="ihp-sg13g2")
    r = subprocess.run(["ngspice", "-b", sp.name], cwd=OUT, env=env, capture_output=True, text=True)
    (OUT / f"gmid_{kind}.log").write_text(r.stdout + r.stderr)
    if r.returncode != 0:
        sys.exit(f"ngspice failed on {sp} (rc {r.returncode}); see gmid_{kind}.log")
    rows = []
    for l in LS_UM:
        f = OUT / f"raw_{kind}_{l}.txt"
        if not f.exists():
            sys.exit(f"missing ngspice output {f}")
        data = f.read_text().split("\n")[1:]
        pts = [list(map(float, s.split())) for s in data if s.strip()]
        if len(pts) < 100 or any(len(p) != 5 for p in pts):
            sys.exit(f"garbled or short ngspice output {f}")
        for vg, ids, gm, gds, cgg in pts:
            ids, gm, gds, cgg = abs(ids), abs(gm), abs(gds), abs(cgg)
            if ids <= 0 or cgg <= 0 or gds <= 0:
                sys.exit(f"non-physical point in {f} at vg={vg}")
            rows.append((l, abs(vg), ids / W_UM * 1e6, gm / ids, gm / gds,
                         gm / (2 * math.pi * cgg) * 1e-9, cgg / W_UM * 1e15))
    csv = OUT / f"gmid_{kind}.csv"
    with csv.open("w") as fh:
        fh.write("l_um,vgs_v,id_w_ua_um,gm_id,gm_gds,ft_ghz,cgg_w_ff_um\n")
        for r_ in rows:
            fh.write("{},{:.3f},{:.6g},{:.5g},{:.5g},{:.5g},{:.5g}\n".format(*r_))
    return rows


def at_gmid(rows, l, target):
    """Interpolate the table of one L at a gm/ID target (on the falling side, above threshold)."""
    pts = [r for r in rows if r[0] == l]
    for a, b in zip(pts, pts[1:]):
        if a[3] >= target > b[3]:
            t = (a[3] - target) / (a[3] - b[3])
            return [a[i] + t * (b[i] - a[i]) for i in range(len(a))]
    raise ValueError(f"gm/ID {target} not reached at L={l}")


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    # .spiceinit with the kit's OSDI models (absolute paths, as in the kit's own .spiceinit)
    osdi = KIT / "libs.tech/ngspice/osdi"
    libs = [osdi / n for n in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    for f in libs:
        if not f.exists():
            sys.exit(f"kit OSDI model not found: {f}")
    (OUT / ".spiceinit").write_text("".join(f"osdi '{f}'\n" for f in libs))
    tables = {k: run(k) for k in ("nmos", "pmos")}
    print("gm/ID 12 points (|VDS| 0.5 V, tt 27 C):")
    for k, rows in tables.items():
        for l in LS_UM:
            p = at_gmid(rows, l, 12.0)
            print(f"  {k} L={l} um: VGS={p[1]:.3f} V ID/W={p[2]:.3f} uA/um gm/gds={p[4]:.1f} "
                  f"fT={p[5]:.2f} GHz Cgg/W={p[6]:.3f} fF/um")
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, axs = plt.subplots(1, 2, figsize=(8, 3.2), dpi=90)
    for ax, (k, rows) in zip(axs, tables.items()):
        for l in LS_UM:
            pts = [r for r in rows if r[0] == l and r[2] > 1e-3]
            ax.semilogx([r[2] for r in pts], [r[3] for r in pts], label=f"L={l} um")
        ax.axhline(12, color="grey", lw=0.6, ls="--")
        ax.set_title(f"sg13_lv_{k}, |VDS| 0.5 V, tt 27 C (ngspice)", fontsize=8)
        ax.set_xlabel("ID/W (uA/um)")
        ax.set_ylabel("gm/ID (1/V)")
        ax.set_ylim(0, 32)
        ax.grid(True, lw=0.3)
        ax.legend(fontsize=7)
    fig.tight_layout()
    (ROOT / "doc").mkdir(exist_ok=True)
    fig.savefig(ROOT / "doc" / "gmid.png")
    print("wrote build/tables/gmid_nmos.csv, build/tables/gmid_pmos.csv, doc/gmid.png")


if __name__ == "__main__":
    main()
