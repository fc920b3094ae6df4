"""hr_mismatch bench (command): HR3 and HR5 of one mismatch sample through the model's HR formula.

Two ngspice runs at the corner and seed that signoff gives ($SIGNOFF_HEADER loads the mismatch models and
the seed; $SIGNOFF_NETLIST the cells):
  1. gm.sp: the tca (array, header, coupling) into the switch core held in LO phase 0, with the real bias
     block (itca and the buffers' lines) and the real buffer pairs (cbpair: cbuf, cmfb, loads) on the b
     nodes, each behind a 0 V sense source (.op and .ac only: the common impedance of the buffers' inputs
     is in the node gm); .ac at 403.5, 1206.5 and 2009.5 MHz, the mixer bench's three tones, gives each
     node's complex gm at each tone, from its own RF pin (50 ohm per side).
  2. edges.sp: phasegen (clkbuf, retimer, dividers, shapers, drivers) into the switch core and 10 fF of
     wire per LO line, 1.598 GHz clock from 50 ohm per side; the 16 edge times (rise and fall of lo0..lo7 at
     the switch threshold 0.8 V) of the one LO cycle after settling, at most a 5 ps step.
Then each harmonic through the model's conversion with its own node gm: HR_h = |c_1(gm at 403.5 MHz)| /
|c_h(gm at its own tone)| (review finding B8). Prints hr3_db, hr5_db and what they rest on.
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
SETTLE = 4e-9   # lo_rst released at 1 ns; lo0 first rises at 2.8-2.9 ns and the next cycle (from 5.3-5.4 ns) has
                # the 16 edges of the one after it within 0.001 ps (tt, ss_cold, ff_cold, 2 samples each; doc/design-notes.md)
TSTOP = SETTLE + 2 * T_LO + 0.2e-9   # the cycle from the first lo0 rise after SETTLE, with lo7's fall in it
PARENTS = ["tca", "cbpair", "divider", "retimer", "phasegen"]

TONES = {1: 403.5e6, 3: 1206.5e6, 5: 2009.5e6}   # harmonic of fLO: the mixer bench's tone near it
PHASE0_BUFFER = tuple((8 - i) % 8 for i in range(8))  # in LO phase 0 node i feeds b_(8 - i) mod 8 (swcore)


def gm_columns():
    """wrdata columns of the node gm: gm_i = -(AC current from the switch core into node i's buffer, through the
    sense source vs_j) / (AC voltage at node i's own RF pin: rfp for nodes 0..3, rfn for 4..7)."""
    return " ".join(f"real(-i(vs{j})/v({'rfp' if i < 4 else 'rfn'})) imag(-i(vs{j})/v({'rfp' if i < 4 else 'rfn'}))"
                    for i, j in enumerate(PHASE0_BUFFER))


GM_DECK = """
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vrfp sp 0 dc 0 ac 0.5
Rsp sp rfp 50
Vrfn sn 0 dc 0 ac 0.5 180
Rsn sn rfn 50
Xtca rfp rfn t0 t1 t2 t3 t4 t5 t6 t7 itca vdd 0 tca
Xsw t0 t1 t2 t3 t4 t5 t6 t7 bs0 bs1 bs2 bs3 bs4 bs5 bs6 bs7 lo0 0 0 0 0 0 0 0 0 swcore
Vlo0 lo0 0 {vdd}
* the real bias block (itca, the buffers' lines) and the real buffer pairs on the b nodes, each b node behind a
* 0 V sense source, so that the common impedance of the buffers' inputs and lines is in the node gm
Xbias en itca vbn vbp vbpc vbref vcmref vdd 0 bias
""" + "".join(f"Vs{j} bs{j} b{j} 0\n" for j in range(8)) + "".join(
    f"Xp{j} b{j} b{j + 4} o{j}p o{j}n vbn vbp vbpc vbref vcmref vdd 0 cbpair\n" for j in range(4)) + """
.control
set wr_singlescale
op
""" + "".join(f"ac lin 1 {f} {f}\nwrdata gm{h}.txt {gm_columns()}\n" for h, f in TONES.items()) + """.endc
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
* at most a 5 ps step, up to one whole LO cycle after the first rise of lo0 after SETTLE (and its last fall)
tran 5p """ + f"{TSTOP * 1e9:.4g}n" + """ 0 5p
set wr_singlescale
set wr_vecnames
wrdata los.txt v(lo0) v(lo1) v(lo2) v(lo3) v(lo4) v(lo5) v(lo6) v(lo7)
.endc
"""


def node_gm(folder, harmonic=1):
    """The eight complex node gm (S) at the tone of the given harmonic, from gm<harmonic>.txt."""
    path = Path(folder) / f"gm{harmonic}.txt"
    data = np.loadtxt(path, ndmin=2)
    if data.shape != (1, 17) or not np.all(np.isfinite(data)):
        raise ValueError(f"{path.name}: expected one row of frequency and 8 complex gm, got {data.shape}")
    if abs(data[0, 0] / TONES[harmonic] - 1) > 1e-6:
        raise ValueError(f"{path.name}: written at {data[0, 0]:g} Hz, not {TONES[harmonic]:g} Hz")
    return data[0, 1::2] + 1j * data[0, 2::2]


def lo_edges(folder):
    """(rise, fall) of lo0..lo7 over the one LO cycle that starts at the first rise of lo0 after SETTLE, counted
    from that rise."""
    t, los = edges.read_wrdata(Path(folder) / "los.txt", [f"v(lo{k})" for k in range(8)])
    found = np.array(edges.sixteen_edges(edges.phase_edges(t, los, THRESHOLD), SETTLE))
    found -= found[0, 0]
    return found[:, 0], found[:, 1]


def hr_own_gains(gms, rise, fall, harmonic):
    """HR of the harmonic (dB, I output): the wanted conversion with the node gm at 403.5 MHz over the harmonic's
    conversion with the node gm at that harmonic's own tone (review finding B8). gms: {harmonic: 8 node gm}."""
    return hrm.hr_own_tones(gms, rise, fall, T_LO, harmonic)


def figures(folder):
    """The bench's figures from the files of its two runs in folder, as (name, value) in print order."""
    gms = {h: node_gm(folder, h) for h in TONES}
    rise, fall = lo_edges(folder)
    found = []
    for i, g in enumerate(gms[1]):  # node gm magnitudes: their spread over the samples falls as 1/sqrt(n_i)
        found.append((f"gm_node{i}_ms", abs(g) * 1e3))
    for h, gm in gms.items():  # 29 over 12 units, worst of the 16 pairs, at each tone
        ratio = [abs(gm[j] / gm[i] * 12 / 29 - 1) * 100 for i in (0, 3, 4, 7) for j in (1, 2, 5, 6)]
        found.append((f"gm_ratio_err{'' if h == 1 else h}_pct", max(ratio)))
    step = np.diff(np.concatenate([rise, [rise[0] + T_LO]]))
    found.append(("edge_spacing_err_ps", np.max(np.abs(step - T_LO / 8)) * 1e12))
    following = np.concatenate([rise[1:], [rise[0] + T_LO]])  # the rise of phase k + 1 after phase k
    found.append(("overlap_mean_ps", np.mean(fall - following) * 1e12))
    found.append(("hr3_db", hr_own_gains(gms, rise, fall, 3)))
    found.append(("hr5_db", hr_own_gains(gms, rise, fall, 5)))
    return found


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    for name in [f"gm{h}.txt" for h in TONES] + ["los.txt"]:
        if (folder / name).exists():
            (folder / name).unlink()
    deck.run(folder, "gm", GM_DECK, PARENTS)
    deck.run(folder, "edges", EDGE_DECK, PARENTS)
    for name, value in figures(folder):
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
