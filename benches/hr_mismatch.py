"""hr_mismatch bench (command): HR3, HR5 and the I/Q errors of one mismatch sample through the model.

Two ngspice runs of plain decks at the corner and seed that signoff gives ($SIGNOFF_HEADER loads the mismatch models
and the seed; $SIGNOFF_NETLIST the cells):
  1. benches/hr_mismatch_gm.sp: the RF core held in LO phase 0 (benches/rfcore.inc: tca, switch core, the real bias
     and buffer pairs, each b node behind a 0 V sense source; .op and .ac only). The TCA's own supply current; each
     node's complex gm at 403.5, 1206.5 and 2009.5 MHz (the mixer bench's three tones) from its own RF pin (50 ohm
     per side); the I and Q pairs' transimpedance at 4 MHz (differential current into b0 - b4 and into b2 - b6).
  2. benches/lo_edges.sp: the phase generator into the switch core on the whole-IP decks' clock; the 16 edge times
     (rise and fall of lo0..lo7 at the switch threshold 0.8 V) of the one LO cycle after settling.
Then each harmonic through the model's conversion with its own node gm: HR_h = |c_1(gm at 403.5 MHz)| /
|c_h(gm at its own tone)| (review finding B8). The I and Q outputs of the wanted tone are the model's I and Q
conversions (b0 - b4, b2 - b6) with the same node gm and edges, each times its own pair's transimpedance: their
phase error (departure from a quarter turn), gain error and image rejection (model/hrm.py iq_errors). Without
mismatch these are zero by the rotary core's symmetry; they measure what the sample's mismatch leaves.
Behind the transconductors' guard (design law 11, meas/guards.py tca_check): the TCA's current and the sum of the
node gm, each within 25 % of its hand value; a tripped guard prints failing figures (HR 0 dB, I/Q error 180 deg).
"""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from meas import deck, edges, guards, nodegm  # noqa: E402
from model import hrm  # noqa: E402

T_LO = hrm.T_LO
F_IF = hrm.TONES[1] - hrm.F_LO
THRESHOLD = 0.8
SETTLE = 4e-9   # lo_rst released at 1 ns; lo0 first rises at 2.8-2.9 ns and the next cycle (from 5.3-5.4 ns) has
                # the 16 edges of the one after it within 0.001 ps (doc/design-notes.md)
TSTOP = 9.21e-9  # benches/lo_edges.sp's run: the cycle from the first lo0 rise after SETTLE, with lo7's fall in it
GM_DECK = "benches/hr_mismatch_gm.sp"
EDGE_DECK = "benches/lo_edges.sp"
PHASE0_BUFFER = tuple((8 - i) % 8 for i in range(8))  # in LO phase 0 node i feeds b_(8 - i) mod 8 (swcore)
OUTPUTS = [f"gm{h}.txt" for h in hrm.TONES] + ["tca_op.txt", "zti.txt", "ztq.txt", "los.txt"]
FAILING = {"hr3_db": 0.0, "hr5_db": 0.0, "iq_phase_err_deg": 180.0, "iq_gain_err_db": 99.0, "irr_db": 0.0}


def node_gm(folder, harmonic=1):
    """The eight complex node gm (S) at the tone of the given harmonic, from gm<harmonic>.txt."""
    return nodegm.read(Path(folder) / f"gm{harmonic}.txt", hrm.TONES[harmonic])


def lo_edges(folder):
    """(rise, fall) of lo0..lo7 over the one LO cycle that starts at the first rise of lo0 after SETTLE, counted
    from that rise."""
    t, los = edges.read_wrdata(Path(folder) / "los.txt", [f"v(lo{k})" for k in range(8)])
    found = np.array(edges.sixteen_edges(edges.phase_edges(t, los, THRESHOLD), SETTLE))
    found -= found[0, 0]
    return found[:, 0], found[:, 1]


def iq_outputs(gm, rise, fall, z_i, z_q):
    """The wanted tone's I and Q output phasors per RF volt: the model's I (b0 - b4) and Q (b2 - b6) conversions of
    the node gm gm (as measured) with the 16 edges, each times its pair's transimpedance."""
    g = hrm.signed(gm)
    return (hrm.conversion(g, rise, fall, T_LO, 1, (0, 4)) * z_i,
            hrm.conversion(g, rise, fall, T_LO, 1, (2, 6)) * z_q)


def figures(folder):
    """The bench's guards and figures from the files of its two runs in folder, as (guards, {name: value}) in print
    order."""
    folder = Path(folder)
    gms = {h: node_gm(folder, h) for h in hrm.TONES}
    itca = guards.read_op(folder / "tca_op.txt", "itca_op_ma") * 1e-3
    z_i = nodegm.row(folder / "zti.txt", F_IF, 1)[0]
    z_q = nodegm.row(folder / "ztq.txt", F_IF, 1)[0]
    rise, fall = lo_edges(folder)
    found = {"itca_ma": itca * 1e3, "gtot_ms": float(np.sum(np.abs(gms[1]))) * 1e3}
    for i, g in enumerate(gms[1]):  # node gm magnitudes: their spread over the samples falls as 1/sqrt(n_i)
        found[f"gm_node{i}_ms"] = abs(g) * 1e3
    for h, gm in gms.items():  # 29 over 12 units, worst of the 16 pairs, at each tone
        ratio = [abs(gm[j] / gm[i] * 12 / 29 - 1) * 100 for i in (0, 3, 4, 7) for j in (1, 2, 5, 6)]
        found[f"gm_ratio_err{'' if h == 1 else h}_pct"] = max(ratio)
    step = np.diff(np.concatenate([rise, [rise[0] + T_LO]]))
    found["edge_spacing_err_ps"] = np.max(np.abs(step - T_LO / 8)) * 1e12
    following = np.concatenate([rise[1:], [rise[0] + T_LO]])  # the rise of phase k + 1 after phase k
    found["overlap_mean_ps"] = np.mean(fall - following) * 1e12
    found["zt_i_kohm"] = abs(z_i) / 1e3
    found["zt_q_kohm"] = abs(z_q) / 1e3
    found["hr3_db"] = hrm.hr_own_tones(gms, rise, fall, T_LO, 3)
    found["hr5_db"] = hrm.hr_own_tones(gms, rise, fall, T_LO, 5)
    phase, gain_db, irr = hrm.iq_errors(*iq_outputs(gms[1], rise, fall, z_i, z_q))
    found["iq_phase_err_deg"] = abs(phase)
    found["iq_gain_err_db"] = abs(gain_db)
    found["irr_db"] = irr
    return guards.tca_check(itca, gms[1]), found


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    for name in OUTPUTS:
        (folder / name).unlink(missing_ok=True)
    deck.run_file(folder, "gm", GM_DECK)
    deck.run_file(folder, "edges", EDGE_DECK)
    checks, found = figures(folder)
    guards.report(checks, found, FAILING)


if __name__ == "__main__":
    main()
