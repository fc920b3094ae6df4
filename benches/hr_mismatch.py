"""hr_mismatch bench (command): HR3 and HR5 of one mismatch sample through the model's HR formula.

Two ngspice runs at the corner and seed that signoff gives ($SIGNOFF_HEADER loads the mismatch models and
the seed; $SIGNOFF_NETLIST the cells):
  1. gm.sp: the tca (array, header, coupling) into the switch core held in LO phase 0, the b nodes held at
     0.3 V (stand-in for the buffers' inputs), itca from a 25 uA bench source (stand-in for the bias);
     .ac at 403.5 MHz gives each node's complex gm, from its own RF pin (50 ohm per side).
  2. edges.sp: phasegen (clkbuf, retimer, dividers, shapers, drivers) into the switch core and 10 fF of
     wire per LO line, 1.598 GHz clock from 50 ohm per side; the 16 edge times (rise and fall of lo0..lo7 at
     the switch threshold 0.8 V) of three LO cycles after settling, averaged cycle to cycle.
Then model.hrm.hr_db combines them. Prints hr3_db, hr5_db and what they rest on.
"""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from meas import deck, edges  # noqa: E402
from model import hrm  # noqa: E402

F_CLK = 1.598e9
T_LO = 4 / F_CLK
THRESHOLD = 0.8
PARENTS = ["tca", "divider", "retimer", "phasegen"]

GM_DECK = """
Vdd vdd 0 {vdd}
Iref itca 0 25u
Vrfp sp 0 dc 0 ac 0.5
Rsp sp rfp 50
Vrfn sn 0 dc 0 ac 0.5 180
Rsn sn rfn 50
Xtca rfp rfn t0 t1 t2 t3 t4 t5 t6 t7 itca vdd 0 tca
Xsw t0 t1 t2 t3 t4 t5 t6 t7 b0 b1 b2 b3 b4 b5 b6 b7 lo0 0 0 0 0 0 0 0 0 swcore
Vlo0 lo0 0 {vdd}
""" + "".join(f"Vb{j} b{j} 0 0.3\n" for j in range(8)) + """
.control
ac lin 1 403.5e6 403.5e6
set wr_singlescale
wrdata gm.txt """ + " ".join(
    # phase 0: node i feeds b_(8 - i) mod 8; gm_i = -i(Vb) / v(own pin); nodes 4..7 are driven from rfn
    f"real(-i(vb{(8 - i) % 8})/v({'rfp' if i < 4 else 'rfn'})) imag(-i(vb{(8 - i) % 8})/v({'rfp' if i < 4 else 'rfn'}))"
    for i in range(8)) + """
.endc
"""

EDGE_DECK = """
.param tclk = {1/1.598e9}
Vdd vdd 0 {vdd}
Vrst rst_s 0 PWL(0 {vdd} 1n {vdd} 1.05n 0)
Rrst rst_s lo_rst 1k
Vckp ckp_s 0 PULSE(0 {vdd} 0 40p 40p {tclk/2-40p} {tclk})
Vckn ckn_s 0 PULSE({vdd} 0 0 40p 40p {tclk/2-40p} {tclk})
Rckp ckp_s clkp 50
Rckn ckn_s clkn 50
Xpg clkp clkn lo_rst lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 vdd 0 phasegen
Xsw t0 t1 t2 t3 t4 t5 t6 t7 b0 b1 b2 b3 b4 b5 b6 b7 lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 0 swcore
""" + "".join(f"Vb{j} b{j} 0 0.3\nCw{j} lo{j} 0 10f\n" for j in range(8)) + """
.save v(lo0) v(lo1) v(lo2) v(lo3) v(lo4) v(lo5) v(lo6) v(lo7)
.control
tran 2p 16n 0 2p
set wr_singlescale
set wr_vecnames
wrdata los.txt v(lo0) v(lo1) v(lo2) v(lo3) v(lo4) v(lo5) v(lo6) v(lo7)
.endc
"""


def node_gm(folder):
    data = np.loadtxt(folder / "gm.txt", ndmin=2)
    if data.shape != (1, 17):
        raise ValueError(f"gm.txt: expected one row of frequency and 8 complex gm, got {data.shape}")
    return data[0, 1::2] + 1j * data[0, 2::2]


def lo_edges(folder):
    t, los = edges.read_wrdata(folder / "los.txt", [f"v(lo{k})" for k in range(8)])
    lo = edges.phase_edges(t, los, THRESHOLD)
    cycles = []
    for n in range(3):  # three LO cycles after 6 ns (release at 1 ns, dividers and drivers settled)
        found = np.array(edges.sixteen_edges(lo, 6e-9 + n * T_LO))
        cycles.append(found - found[0, 0])
    mean = np.mean(cycles, axis=0)
    return mean[:, 0], mean[:, 1]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    deck.run(folder, "gm", GM_DECK, PARENTS)
    deck.run(folder, "edges", EDGE_DECK, PARENTS)
    gm = node_gm(folder)
    rise, fall = lo_edges(folder)
    gains = hrm.signed(gm)
    ratio = [abs(gm[j] / gm[i] * 12 / 29 - 1) * 100 for i in (0, 3, 4, 7) for j in (1, 2, 5, 6)]  # 29 over 12 units
    step = np.diff(np.concatenate([rise, [rise[0] + T_LO]]))
    for i, g in enumerate(gm):  # node gm magnitudes: their spread over the samples falls as 1/sqrt(n_i)
        print(f"gm_node{i}_ms = {abs(g) * 1e3:.6g}")
    print(f"gm_ratio_err_pct = {max(ratio):.4g}")
    print(f"edge_spacing_err_ps = {np.max(np.abs(step - T_LO / 8)) * 1e12:.4g}")
    following = np.concatenate([rise[1:], [rise[0] + T_LO]])  # the rise of phase k + 1 after phase k
    print(f"overlap_mean_ps = {np.mean(fall - following) * 1e12:.4g}")
    print(f"hr3_db = {hrm.hr_db(gains, rise, fall, T_LO, 3):.4f}")
    print(f"hr5_db = {hrm.hr_db(gains, rise, fall, T_LO, 5):.4f}")


if __name__ == "__main__":
    main()
