#!/usr/bin/env python3
"""Delay tables of the sg13_lv inverter (IHP SG13G2), made in ngspice, for sizing the LO path.

Generator of build/tables/delay_inv.csv (`make tables`). A chain of four equal inverters (Wn 1 um, Wp 2 um,
L 0.13 um, ng 1, kit junction areas) drives a load of FO copies of itself at each stage, from a 30 ps input
edge; the third stage is read, so its input edge is the chain's own. Columns: corner, vdd_v, temp_c, fanout,
tphl_ps, tplh_ps (50 % to 50 %), tf_ps, tr_ps (10-90 % of the output). Corners: tt 1.2 V 27 C, ss 1.08 V
-20 C, ss 1.08 V 85 C, ff 1.32 V -20 C. The script exits non-zero if ngspice fails or a value is missing.
"""
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
OUT = ROOT / "build" / "tables"
CORNERS = [("tt", 1.2, 27), ("ss", 1.08, -20), ("ss", 1.08, 85), ("ff", 1.32, -20)]
FANOUTS = [1, 2, 4, 8]
MEASURES = ("tphl", "tplh", "tf", "tr")


def deck(process, vdd, temp, fanout):
    inv = "sg13_lv_nmos w=1u l=0.13u ng=1", "sg13_lv_pmos w=2u l=0.13u ng=1"
    lines = [f"inverter delay, {process} {vdd} V {temp} C, fan-out {fanout}",
             f".lib {KIT}/libs.tech/ngspice/models/cornerMOSlv.lib mos_{process}",
             f".temp {temp}", f"vdd vdd 0 {vdd}",
             f"vin n0 0 pulse(0 {vdd} 100p 30p 30p 1.5n 3n)"]
    for stage in range(4):
        a, y = f"n{stage}", f"n{stage + 1}"
        lines += [f"xn{stage} {y} {a} 0 0 {inv[0]}", f"xp{stage} {y} {a} vdd vdd {inv[1]}"]
        for copy in range(fanout - 1):  # the other fan-out gates, outputs free
            lines += [f"xln{stage}_{copy} d{stage}_{copy} {y} 0 0 {inv[0]}",
                      f"xlp{stage}_{copy} d{stage}_{copy} {y} vdd vdd {inv[1]}"]
    half, lo, hi = vdd / 2, 0.1 * vdd, 0.9 * vdd
    lines += [".control", "tran 1p 3.4n",
              # n2 rises at ~100 ps + two stages; stage 3 (n2 -> n3) falls on that rise
              f"meas tran tphl trig v(n2) val={half} rise=1 targ v(n3) val={half} fall=1",
              f"meas tran tplh trig v(n2) val={half} fall=1 targ v(n3) val={half} rise=1",
              f"meas tran tf trig v(n3) val={hi} fall=1 targ v(n3) val={lo} fall=1",
              f"meas tran tr trig v(n3) val={lo} rise=1 targ v(n3) val={hi} rise=1",
              "echo \"result $&tphl $&tplh $&tf $&tr\"", ".endc", ".end", ""]
    return "\n".join(lines)


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    osdi = KIT / "libs.tech/ngspice/osdi"
    libs = [osdi / n for n in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    if not all(f.exists() for f in libs):
        sys.exit("the kit's OSDI models are missing")
    (OUT / ".spiceinit").write_text("".join(f"osdi '{f}'\n" for f in libs) + "set num_threads=1\n")
    rows = []
    for process, vdd, temp in CORNERS:
        for fanout in FANOUTS:
            sp = OUT / f"delay_{process}_{temp}_{fanout}.sp"
            sp.write_text(deck(process, vdd, temp, fanout))
            done = subprocess.run(["ngspice", "-b", sp.name], cwd=OUT, capture_output=True, text=True,
                                  env=dict(os.environ, PDK="ihp-sg13g2"))
            found = [line.split()[1:] for line in done.stdout.splitlines() if line.startswith("result ")]
            if done.returncode != 0 or len(found) != 1 or len(found[0]) != 4:
                sys.exit(f"ngspice failed or measured nothing on {sp}")
            try:
                values = [float(word) * 1e12 for word in found[0]]
            except ValueError:
                sys.exit(f"a measure failed on {sp}: {found[0]}")
            rows.append((process, vdd, temp, fanout, *values))
    with (OUT / "delay_inv.csv").open("w") as fh:
        fh.write("corner,vdd_v,temp_c,fanout," + ",".join(f"{m}_ps" for m in MEASURES) + "\n")
        for row in rows:
            fh.write("{},{},{},{},{:.2f},{:.2f},{:.2f},{:.2f}\n".format(*row))
    print("inverter Wn 1 / Wp 2 um, L 0.13 um: tphl, tplh, tf, tr (ps)")
    for row in rows:
        print("  {} {} V {} C FO{}: {:.1f} {:.1f} {:.1f} {:.1f}".format(*row))
    print("wrote build/tables/delay_inv.csv")


if __name__ == "__main__":
    main()
