"""noise bench (command): DSB noise figure at 1 MHz IF, an estimate (ngspice has no periodic noise analysis,
and its devices are silent in a transient).

Runs at the corner that signoff gives ($SIGNOFF_HEADER, $SIGNOFF_NETLIST) the plain decks of benches/noise/ and
benches/switch_on.sp, each in a folder of its own under $SIGNOFF_DIR, completed with signoff's header and cells,
the parent blocks and a few .param lines (each deck's first lines say what it does and which it needs):
  1. rf.sp, ph = 0..7: the TCA into the switch core frozen in phase ph, the b nodes held at the buffers' level;
     at 403.5 MHz the transfer |i(b0) - i(b4)| per volt of the balanced source and the .noise of that current,
     with each device's share. The source's own share is 2 x 4kT x 50 ohm x |H|^2 (meas/nf.py).
  2. bb.sp, ph = 0..7: the analog core (hrmcore) with the LO lines held in phase ph: at 1 MHz the .noise of the
     I output (the baseband noise: buffers, loads, CMFB, bias) with each device's share, the differential noise
     at b0 - b4 (the pair's differential input noise S_v,diff), and the transimpedance Z_T from b0 - b4 to the
     I output.
  3. ring.sp: the whole IP with the LO running (the switch ring that frozen switches can't show), built from its
     blocks. At 10 ns a differential step of +-1 mV appears in series with the two inputs of pair 0's boost
     amplifier, where that amplifier's input-referred noise sits; b0 - b4 must follow at least 0.9 of it (else every
     figure fails). The DC of the four output pairs, averaged over 2 LO cycles before (5-10 ns) and after
     (62.1-67.1 ns), over the source's step, gives the gains from the amplifier's input to the four outputs.
  4. benches/switch_on.sp and ct.sp, block runs for the switch terms of the white-noise paper (L. Lubich, "White
     noise in harmonic rejecting current commutating passive FET mixers", section 3): the on-conductance of a
     29-unit and a 12-unit node's switch at a gate of vdd and vdd - 50 mV, both ends at the b nodes' level from
     bb (phase 0) (beta and V_eff = g / beta); the capacitance of t1 and t0 with every switch off (.ac at
     403.5 MHz); the LO slope S at the switch threshold from lo0 in the ring transient. Eq. 9 (direct) and eq. 14
     (indirect, f0 = g / (2 pi C_t)) with gamma = 1 (a switch in deep triode is a resistor's 4kTg) give two
     more output densities, times |Z_T|^2.
Then the model's noise factor (model/nf.py), from per phase total = |Z_T|^2 S_i,total + S_bb and source =
|Z_T|^2 S_i,source: F = K (mean total + S_ring + S_switch) / mean source, with K = pi^2/(N^2 sin^2(pi/N)) the
folding factor (white RF noise at every LO harmonic) and S_ring = sum(gain^2) S_v,diff (S_v,diff: the b0 - b4
noise of the frozen core, the pair's differential input noise), referred to T0 = 290 K
(the source's share scaled by 290/T).
The frozen runs' per-device noise (ngspice's print of each device's output density) is summed into contributor
groups by device name (GROUPS), and the model sums those and the ring's and the switch terms' parts into the
architecture's budget groups: each printed as its part of F (part_GROUP, in units of F) and its share
(share_GROUP_pct), beside the contributor groups' shares. The frozen on-switches also carry some of the indirect
mechanism at 403.5 MHz, so the frozen switch group and the eq. 14 term overlap a little: the estimate errs high
there.
Prints nf_db and its parts.
"""

import math
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from meas import deck, edges, guards, nf, noiseparts, switch_on  # noqa: E402
from model import nf as model_nf, switchnoise  # noqa: E402

DECKS = ROOT / "benches" / "noise"
SWITCH_DECK = ROOT / "benches" / "switch_on.sp"
STIMULUS = ROOT / "benches" / "stimulus.inc"
WIRES = ROOT / "benches" / "core_wires.inc"
PARENTS = ["tca", "cbpair", "divider", "retimer", "phasegen", "hrmcore", "lufhr8"]
# ring step: LO released at 2 ns, the step at 10 ns, the DC read over the 2 LO cycles before it and the 2 cycles
# ending at 67.1 ns, behind the settledness guard (0.1 mV between the first and last cycle of that window). With
# no mismatch the differential outputs are 0 before the step by symmetry; 37 ns after it the 45 pair still drifted
# 100.5 uV (tt), so the step is read 57 ns after it.
RING_STEP = 10e-9
RING_STOP = 67.1e-9
RING_CYCLES = 2
STEP_V = 2e-3   # differential step in series with pair 0's amplifier inputs, +-1 mV: small signal, 1000x the guard
FOLLOW_MIN = 0.9  # b0 - b4 must follow at least this share of the step (the amplifier holds its inputs together)
THRESHOLD = 0.8  # LO switch threshold: b node (~0.3 V) + Vth
SIN_29 = math.sin(3 * math.pi / 8)  # weight of the 29-unit nodes; the 'unity' switch of the paper is 29/sin(3pi/8)
# contributor groups of the frozen runs' noise, by device name (first match wins; the rest is 'other'); each name
# is one of model/nf.py's BUDGET. Inside a buffer pair (xp0..xp3): the differential boost amplifier xa with its
# common-mode loop, or the single-ended amplifier of each buffer (x1, x2: input pair xmp1/xmp2, mirror xmn1/xmn2,
# tail xmt with its capacitor xcs, compensation xrc/xcc, local reference resistor xrf); the rest of each buffer
# (the CG device, the sink, the PMOS load and cascode, Cb); R_L and C_L; the CMFB.
GROUPS = [
    ("source", r"^rs_[pn]$"),
    ("tca_units", r"xtca\.xa\."),
    ("r_f", r"xtca\.xrf\d\."),
    ("tca_coupling", r"xtca\.xc[io]\d\."),
    ("bias", r"xtca\.x(mhd|mhm|cvt)\.|xbias\."),
    ("switches_frozen", r"xsw\."),
    ("buffer_amplifiers", r"\.xp[0-3]\.(xa\.|x[12]\.x(mp[12]|mn[12]|mt|cs|rc|cc|rf)\.)"),
    ("buffer_paths", r"\.xp[0-3]\.x[12]\."),
    ("buffer_loads", r"\.xp[0-3]\.x(rl|cl)[pn]\."),
    ("buffer_cmfb", r"\.xp[0-3]\.xcm\."),
    ("buffer_other", r"\.xp[0-3]\."),
]


def scalar(path):
    data = np.loadtxt(path, ndmin=2)
    if data.shape != (1, 2) or not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: expected one frequency and one value, got {data.shape}")
    return float(data[0, 1])


def run(folder, name, plain, results, params, csparams=None, includes=()):
    """Run the plain deck `plain` in folder/name (its result files deleted first, so that a failed run leaves none
    behind), completed with .include lines and its .param (and .csparam) values; returns that folder."""
    where = Path(folder) / name
    where.mkdir(exist_ok=True)
    for result in results:
        (where / result).unlink(missing_ok=True)
    lines = [f"* {plain.relative_to(ROOT)}, completed by benches/noise.py"]
    lines += [f'.include "{path}"' for path in includes]
    lines += [f".param {key}={value!r}" for key, value in params.items()]
    lines += [f".csparam {key}={value!r}" for key, value in (csparams or {}).items()]
    deck.run(where, name, "\n".join(lines) + "\n" + plain.read_text(), PARENTS)
    return where


def frozen(folder, k, kelvin):
    """Phase k: (total, source) output noise density at the I output, S_v,diff (b0 - b4), S_bb, Z_T, the b nodes' level and the
    per-device output densities (V^2/Hz) summed into contributor groups."""
    rf = run(folder, f"rf{k}", DECKS / "rf.sp", ("h.txt", "out.txt", "devs.txt"), {"ph": k})
    h_rf = scalar(rf / "h.txt")            # ohm: 1 ohm sense, so V per A of i(b0) - i(b4)
    s_rf = scalar(rf / "out.txt") ** 2     # (V/ohm)^2/Hz: current noise density of i(b0) - i(b4)
    bb = run(folder, f"bb{k}", DECKS / "bb.sp", ("vb.txt", "z.txt", "bb.txt", "devs.txt", "cb.txt"), {"ph": k})
    z_t = scalar(bb / "z.txt")
    s_bb = scalar(bb / "bb.txt") ** 2
    s_diff = scalar(bb / "cb.txt") ** 2     # the b0 - b4 noise: the pair's differential input noise
    source = nf.source_density(z_t, h_rf, kelvin)
    rf_groups = noiseparts.groups(noiseparts.read_print(rf / "devs.txt"), GROUPS)
    bb_groups = noiseparts.groups(noiseparts.read_print(bb / "devs.txt"), GROUPS)
    parts = {name: z_t ** 2 * rf_groups[name] + bb_groups[name] for name in rf_groups}
    vb = float((bb / "vb.txt").read_text())
    return z_t ** 2 * s_rf + s_bb, source, s_diff, s_bb, z_t, vb, parts


def switch_block(folder, vb):
    """(g_29, beta_29, v_eff, C_t1, C_t0, g_12): the 29-unit switch's on-conductance at a gate of vdd, its beta
    from the step to vdd - 50 mV, V_eff = g / beta, the capacitance of t1 (29 units) and t0 (12 units), and the
    12-unit switch's on-conductance."""
    sw = run(folder, "sw", SWITCH_DECK, ("sw.txt",), {"vb": vb})
    offsets, g29s, g12s = switch_on.read(sw / "sw.txt")
    g29, g12 = g29s[1], g12s[1]
    beta = (g29s[1] - g29s[0]) / (offsets[1] - offsets[0])
    ct = run(folder, "ct", DECKS / "ct.sp", ("ct.txt",), {"vb": vb})
    c_t1, c_t0 = (float(x) for x in (ct / "ct.txt").read_text().split())
    if not (c_t1 > 0 and c_t0 > 0):
        raise ValueError(f"node capacitances must be positive: {c_t1:.4g}, {c_t0:.4g} F")
    return g29, beta, g29 / beta, c_t1, c_t0, g12


def lo_slope(path):
    """Mean slope (V/s) of lo0 through the switch threshold, rising and falling, in the ring transient."""
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    t, lo0 = data[:, 0], data[:, 6]
    keep = t >= 20e-9
    rise, fall = edges.transition_times(t[keep], lo0[keep], THRESHOLD - 0.1, THRESHOLD + 0.1)
    if len(rise) < 4 or len(fall) < 4:
        raise ValueError("lo0 has too few whole edges through the switch threshold in the ring transient")
    return 0.2 / float(np.mean(np.concatenate([rise, fall])))


def ring_gains(path, step_v=STEP_V):
    """Gains from the differential step step_v in series with pair 0's amplifier inputs to the four output pairs,
    the share of the step that b0 - b4 follows, and the settledness guard of the five differential signals over the
    'after' window."""
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != 7:
        raise ValueError("ring.txt needs time and six columns")
    t = data[:, 0]
    span = RING_CYCLES / guards.F_LO
    before = (RING_STEP - span, RING_STEP)
    after = (RING_STOP - span, RING_STOP)

    def moved(column):
        return guards.cycle_mean(t, data[:, column], *after) - guards.cycle_mean(t, data[:, column], *before)

    # the amplifier drives its two inputs together, so b0 - b4 moves against the source: a0p - a0n = b0 - b4 + step
    follow = -moved(5) / step_v
    settled = guards.settledness(t, [data[:, c] for c in range(1, 6)], *after, guards.SETTLE_LIMIT_V["ring"])
    return [moved(c) / step_v for c in range(1, 5)], follow, settled


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    kelvin = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    totals, sources, cbs, bbs, zs, vbs, groups = [], [], [], [], [], [], []
    for k in range(8):
        total, source, cb, bb, z_t, vb, parts = frozen(folder, k, kelvin)
        for found, value in zip((totals, sources, cbs, bbs, zs, vbs, groups),
                                (total, source, cb, bb, z_t, vb, parts)):
            found.append(value)
    g29, beta29, v_eff, c_t1, c_t0, g12 = switch_block(folder, vbs[0])
    ring = run(folder, "ring", DECKS / "ring.sp", ("ring.txt",),
               {"step": STEP_V, "t_step": RING_STEP, "t_edge": RING_STEP + 0.1e-9}, {"t_stop": RING_STOP}, [STIMULUS, WIRES])
    gains, follow, settled = ring_gains(ring / "ring.txt")
    slope = lo_slope(ring / "ring.txt")
    s_diff = float(np.mean(cbs))
    z2 = float(np.mean(np.square(zs)))
    f0 = switchnoise.corner_frequency(g29, c_t1)
    # the 'unity' switch of the paper: the 29-unit node's switch over its weight sin(3 pi / 8)
    switch = {"beta_max": beta29 / SIN_29, "v_eff": v_eff, "slope": slope, "t_lo": 1 / guards.F_LO,
              "g_max": g29 / SIN_29, "f0": f0}
    mean_groups = {name: float(np.mean([g[name] for g in groups])) for name in groups[0] if name != "source"}
    # the model's noise factor from these terms (model/nf.py): K, the frozen runs' added noise, ring, switch terms
    parts = model_nf.noise_factor(totals, sources, mean_groups, s_diff, gains, switch, z2, kelvin)
    f_total = parts["F"]
    fig = {"nf_frozen_db": model_nf.frozen_nf_db(parts),
           "vn_diff_nv": math.sqrt(s_diff) * 1e9,
           "baseband_share_pct": 100 * float(np.mean(bbs)) / float(np.mean(totals))}
    fig.update({f"ring_gain_{name}": gain for name, gain in zip(("i", "45", "q", "135"), gains)})
    fig.update({ "sw_g29_ms": g29 * 1e3, "sw_g_ratio_err_pct": 100 * (g29 / g12 * 12 / 29 - 1),
                "sw_veff_v": v_eff, "sw_ct1_ff": c_t1 * 1e15, "sw_ct0_ff": c_t0 * 1e15, "sw_f0_ghz": f0 / 1e9,
                "lo_slope_v_per_ns": slope * 1e-9})
    # each contributor group's and term's share of F, in % (referred to 290 K)
    fig.update({f"share_{name}_pct": value for name, value in model_nf.shares_pct(parts).items()})
    # each budget group of the architecture: its part of F (units of F) and its share (%)
    for name, value in model_nf.budget(parts).items():
        fig[f"part_{name}"] = value
        fig[f"share_{name}_pct"] = 100 * value / f_total
    fig["f_total"] = f_total
    fig["ring_term_db"] = 10 * math.log10(f_total / (f_total - parts["ring"]))
    fig["switch_terms_db"] = 10 * math.log10(f_total / (f_total - parts["switch_direct"] - parts["switch_indirect"]))
    fig["nf_without_ring_db"] = 10 * math.log10(f_total - parts["ring"])
    fig["nf_db"] = model_nf.nf_db(parts)
    print("note: an estimate referred to 290 K: frozen-switch .noise with the folding factor, the ring's gains "
          "measured with the LO running, and the switch terms of the white-noise paper (eq. 9, 14)")
    # a ring step that has not settled, or that b0 - b4 followed by less than FOLLOW_MIN, prints failing figures (99)
    # in place of every figure
    guards.report(settled + [("ring_follow", follow, follow >= FOLLOW_MIN)], fig, {name: 99.0 for name in fig})


if __name__ == "__main__":
    main()
