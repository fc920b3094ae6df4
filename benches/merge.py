"""merge bench (command): the merged extraction of tca_array against Magic's unit-by-unit one.

At the corner that signoff gives (no samples: the kit's models without mismatch), the array that
signoff simulates ($SIGNOFF_NETLIST: Magic's extraction, finger by finger) is merged by
tools/merge_array.py (each node's fingers into one kit device per type, m = their count, every capacitor kept)
and both netlists run the same deck: the array alone, each gate self-biased from its drain through
10 Mohm, vt fed the current that the TCA header gives it at the corner (benches/merge/header.sp: a .op of
tca round the array, with the real bias block) and AC-grounded, gates and drains AC-grounded or driven
through 1 F.
  1. gates driven (1 V), drains at AC ground: node i's complex gm = -i(drain) at 403.5 and 1206.5 MHz
  2. drains driven as in operation (nodes 0..3 at +1 V, 4..7 at -1 V), gates at AC ground:
     C_o,i = Im(Y_o,i) / w at 403.5 MHz (drain junctions, Cgd, o wiring and its coupling)
Prints gm_err_pct (worst over nodes and both tones of |g_merged / g_unit - 1|, %), co_err_ff (worst
|C_o,merged - C_o,unit|), cap_err_pct (capacitance kept by the merge against Magic's), and from the
unit-by-unit run co_unit_ff (largest C_o,i / n_i), gm_unit_ms (least Re(g_i) / n_i at 403.5 MHz) and
co_gm_ps (largest C_o,i / Re(g_i), design law 4), and the rail current it fed, ivt_ma.
"""

import math
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from meas import deck  # noqa: E402
from tools import merge_array  # noqa: E402

F1, F3 = 403.5e6, 1206.5e6
UNITS = np.array([12, 29, 29, 12, 12, 29, 29, 12], dtype=float)

BODY = """
Ivt 0 vt {ivt}
Cvt vt 0 1
.nodeset v(vt)=0.78 """ + " ".join(f"v(g{i})=0.38 v(o{i})=0.38" for i in range(8)) + """
Xa g0 g1 g2 g3 g4 g5 g6 g7 o0 o1 o2 o3 o4 o5 o6 o7 vt 0 tca_array
""" + "".join(f"Rb{i} o{i} g{i} 10meg\nCg{i} g{i} ga{i} 1\nVga{i} ga{i} 0 dc 0 ac 1\n"
              f"Co{i} o{i} oa{i} 1\nVoa{i} oa{i} 0 dc 0 ac 0\n" for i in range(8)) + """
.control
set num_threads=1
set wr_singlescale
ac lin 3 403.5e6 2009.5e6
wrdata gm.txt """ + " ".join(f"real(-i(voa{i})) imag(-i(voa{i}))" for i in range(8)) + "\n" + \
    "".join(f"alter @vga{i}[acmag] = 0\nalter @voa{i}[acmag] = 1\n" for i in range(8)) + \
    "".join(f"alter @voa{i}[acphase] = 180\n" for i in range(4, 8)) + """ac lin 1 403.5e6 403.5e6
wrdata yo.txt """ + " ".join(f"real(-i(voa{i})/v(oa{i})) imag(-i(voa{i})/v(oa{i}))" for i in range(8)) + """
.endc
"""


def header_current(folder):
    """The TCA header's current into vt (A) at the corner, from a .op of tca with the real bias block."""
    out = folder / "ihdr.txt"
    out.unlink(missing_ok=True)
    deck.run(folder, "header", f'.include "{ROOT / "benches" / "merge" / "header.sp"}"\n', ["tca", "bias"])
    words = out.read_text().split()
    if len(words) != 1:
        raise ValueError(f"{out}: expected one current, got {words!r}")
    ivt = float(words[0])
    if not (math.isfinite(ivt) and 0 < ivt < 0.1):
        raise ValueError(f"header current {ivt!r} A is not a working current")
    return ivt


def rows(path, count):
    data = np.loadtxt(path, ndmin=2)
    if data.shape != (count, 17):
        raise ValueError(f"{path}: expected {count} rows of frequency and 8 complex values, got {data.shape}")
    out = data[:, 1::2] + 1j * data[:, 2::2]
    if not np.all(np.isfinite(out)):
        raise ValueError(f"{path}: values not finite")
    return data[:, 0], out


def measure(folder):
    """(gm at 403.5 and 1206.5 MHz, C_o) of the run in folder."""
    freq, gm = rows(folder / "gm.txt", 3)
    if abs(freq[0] - F1) > 1 or abs(freq[1] - F3) > 1:
        raise ValueError(f"gm.txt frequencies {freq}")
    _, yo = rows(folder / "yo.txt", 1)
    co = yo[0].imag / (2 * math.pi * F1)
    if np.any(gm[0].real <= 0) or np.any(co <= 0):
        raise ValueError(f"gm {gm[0]} or C_o {co} not positive")
    return gm[:2], co


def compare(unit, merged):
    """gm_err_pct, co_err_ff between the unit-by-unit and the merged run."""
    (g_u, c_u), (g_m, c_m) = unit, merged
    return float(np.max(np.abs(g_m / g_u - 1)) * 100), float(np.max(np.abs(c_m - c_u)) * 1e15)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    merged_text, info = merge_array.merge(ROOT / "netlist" / "tca_array.spice", netlist)
    merged = folder / "tca_array_merged.spice"
    merged.write_text(merged_text)
    magic_total = sum(merge_array.value(c[3]) for c in merge_array.read_netlist(netlist)[3])
    ivt = header_current(folder)
    runs = {}
    for name, cells in (("unit", netlist), ("merged", merged)):
        sub = folder / name
        sub.mkdir(exist_ok=True)
        os.environ["SIGNOFF_NETLIST"] = str(cells)
        deck.run(sub, name, BODY.format(ivt=ivt), [])
        runs[name] = measure(sub)
    os.environ["SIGNOFF_NETLIST"] = str(netlist)
    gm_err, co_err = compare(runs["unit"], runs["merged"])
    gm, co = runs["unit"]
    print(f"gm_err_pct = {gm_err:.4g}")
    print(f"co_err_ff = {co_err:.4g}")
    print(f"cap_err_pct = {abs(info['cap_total'] / magic_total - 1) * 100:.4g}")
    print(f"co_unit_ff = {np.max(co / UNITS) * 1e15:.4g}")
    print(f"gm_unit_ms = {np.min(gm[0].real / UNITS) * 1e3:.4g}")
    print(f"co_gm_ps = {np.max(co / gm[0].real) * 1e12:.4g}")
    print(f"ivt_ma = {ivt * 1e3:.4g}")


if __name__ == "__main__":
    main()
